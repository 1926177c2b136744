from pathlib import Path

import pytest

import logic_rtl

CASES = Path(__file__).resolve().parent / "cases"
CLEAN = (CASES / "logic_rtl_clean.txt").read_text()


def test_clean_run():
    assert logic_rtl.read_results(CLEAN) == (196, [])


def test_failed_run_names_its_checks():
    # the bench on a copy with the lock monitor's miss rule deleted
    checks, failed = logic_rtl.read_results((CASES / "logic_rtl_failed.txt").read_text())
    assert checks == 196
    assert len(failed) == 19
    assert {"misses_4_rising.lost", "misses_4_falling.lost", "lol_in_cal.aborted"} <= set(failed)
    assert "misses_3_rising.held" not in failed


def test_crashed_run_fails():
    with pytest.raises(logic_rtl.BenchError):
        logic_rtl.read_results((CASES / "logic_rtl_crashed.txt").read_text())


def garbled(old, new):
    assert old in CLEAN
    return CLEAN.replace(old, new, 1)


@pytest.mark.parametrize("text", [
    "",
    garbled("pll_ctrl_tb checks 196 failures 0", "pll_ctrl_tb checks 196 failures 1"),
    garbled("pll_ctrl_tb checks 196 failures 0", "pll_ctrl_tb checks 195 failures 0"),
    garbled("pll_ctrl_tb checks 196 failures 0\n", ""),
    garbled("pll_ctrl_tb checks 196 failures 0\n", "pll_ctrl_tb checks 196 failures 0\n" * 2),
    garbled("check cold_start.band pass", "check cold_start.band passed"),
    garbled("check cold_start.band pass", "check cold_start.visited pass"),
    garbled("check relock_write.unlocked pass", "check cold_start.unlocked pass"),
    garbled("pll_ctrl_tb case lockcfg\n", ""),
    garbled("pll_ctrl_tb case lol_in_cal\n", "pll_ctrl_tb case lol_in_cal\npll_ctrl_tb case lol_in_cal\n"),
    garbled("pll_ctrl_tb case cold_start\n", "pll_ctrl_tb timeout\n"),
])
def test_garbled_run_fails(text):
    with pytest.raises(logic_rtl.BenchError):
        logic_rtl.read_results(text)


def test_cases_out_of_order_fail():
    first, second = CLEAN.split("pll_ctrl_tb case relock_write\n")
    swapped = "pll_ctrl_tb case relock_write\n" + first.replace("cold_start", "relock_write") + second
    with pytest.raises(logic_rtl.BenchError):
        logic_rtl.read_results(swapped)


def test_bench_that_does_not_compile_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; initial begin nonsense; end endmodule\n")
    with pytest.raises(logic_rtl.BenchError):
        logic_rtl.run_bench(tmp_path / "run", bench=bench)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(logic_rtl.BenchError):
        logic_rtl.run_bench(tmp_path, bench=tmp_path / "no_such_tb.sv")


def test_bench_that_never_ends_fails(tmp_path):
    bench = tmp_path / "forever_tb.sv"
    bench.write_text("`timescale 1ns / 1ns\nmodule forever_tb; reg c = 0; always #1 c = ~c; endmodule\n")
    with pytest.raises(logic_rtl.BenchError):
        logic_rtl.run_bench(tmp_path / "run", bench=bench, limit=2)


def test_main_prints_a_failure_when_the_bench_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        logic_rtl.main(bench=tmp_path / "no_such_tb.sv")
    assert stopped.value.code != 0
    assert "failures = 1" in capsys.readouterr().out
