"""Shared block fits: one measurement for the same inputs, a new one when any input changes."""

import multiprocessing
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fitstore  # noqa: E402


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for folder, name, text in (("benches", "fit.py", "fit"), ("model", "pump.va", "pump"),
                               ("circuits", "vco.spice", "tank"), ("build/osdi", "pump.osdi", "osdi")):
        (root / folder).mkdir(parents=True, exist_ok=True)
        (root / folder / name).write_text(text)
    run = root / "build" / "signoff" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "header.spice").write_text("* tt temp=27\n.temp 27\n")
    (run / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    return root


def measured(log):
    def measure(folder, vdd, scope):
        log.append((Path(folder).name, scope))
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "fit.spice").write_text(".param fit_vdd=1.8\n")
        return {"fit_vdd": vdd, "fit_kvco": 1.5e9}
    return measure


def shared(root, folder, log, scope="all", vdd=1.8):
    return fitstore.shared_fit(folder, vdd, scope, measured(log), store=root / "build" / "fitstore", root=root)


def test_the_second_bench_reads_the_first_fit(project, capsys):
    log = []
    first = shared(project, project / "run_model", log)
    second = shared(project, project / "run_logic", log)
    assert log == [("run_model", "all")]
    assert first == second
    assert (project / "run_logic" / "fit.spice").read_text() == ".param fit_vdd=1.8\n"
    out = capsys.readouterr().out
    assert "fit_shared = 0" in out and "fit_shared = 1" in out and "fit_kvco = 1.5e+09" in out


@pytest.mark.parametrize("change", ["header", "cells", "source", "osdi", "scope", "vdd"])
def test_any_changed_input_measures_again(project, change):
    log = []
    shared(project, project / "first", log)
    scope, vdd = "all", 1.8
    if change == "header":
        Path(fitstore.os.environ["SIGNOFF_HEADER"]).write_text("* ss temp=27\n")
    elif change == "cells":
        Path(fitstore.os.environ["SIGNOFF_NETLIST"]).write_text("* cells\nC2 zero vss 0.9p\n")
    elif change == "source":
        (project / "benches" / "fit.py").write_text("fit, changed")
    elif change == "osdi":
        (project / "build" / "osdi" / "pump.osdi").write_text("rebuilt")
    elif change == "scope":
        scope = "lock"
    else:
        vdd = 1.71
    shared(project, project / "second", log, scope=scope, vdd=vdd)
    assert [name for name, _ in log] == ["first", "second"]


def test_the_run_folder_is_not_part_of_the_key(project):
    header = fitstore.os.environ["SIGNOFF_HEADER"]
    netlist = fitstore.os.environ["SIGNOFF_NETLIST"]
    other = project / "build" / "signoff" / "logic" / "tt"
    other.mkdir(parents=True)
    (other / "header.spice").write_text(Path(header).read_text())
    (other / "cells.spice").write_text("* The cells of bench logic\n" + Path(netlist).read_text())
    assert (fitstore.key(header, netlist, 1.8, "all", project)
            == fitstore.key(other / "header.spice", other / "cells.spice", 1.8, "all", project))


def test_a_missing_model_is_an_error(project):
    (project / "build" / "osdi" / "pump.osdi").unlink()
    with pytest.raises(ValueError, match="make osdi"):
        shared(project, project / "first", [])


def test_a_failed_fit_stores_nothing(project):
    def broken(folder, vdd, scope):
        raise ValueError("no tank")
    with pytest.raises(ValueError, match="no tank"):
        fitstore.shared_fit(project / "first", 1.8, "all", broken, store=project / "build" / "fitstore",
                            root=project)
    log = []
    shared(project, project / "second", log)
    assert log == [("second", "all")]


def slow_bench(root, name, started, wait=True):
    def measure(folder, vdd, scope):
        started.set()
        time.sleep(1.0)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "fit.spice").write_text(f"* {name}\n")
        return {"fit_vdd": vdd}
    fitstore.shared_fit(root / name, 1.8, "all", measure, store=root / "build" / "fitstore", root=root,
                        wait=wait)


def test_benches_at_once_measure_once(project):
    context = multiprocessing.get_context("fork")
    started = context.Event()
    first = context.Process(target=slow_bench, args=(project, "first", started))
    first.start()
    assert started.wait(10)
    second = context.Process(target=slow_bench, args=(project, "second", context.Event()))
    second.start()
    first.join(20)
    second.join(20)
    assert first.exitcode == 0 and second.exitcode == 0
    assert (project / "second" / "fit.spice").read_text() == "* first\n"


def test_a_bench_that_does_not_wait_measures_its_own(project):
    context = multiprocessing.get_context("fork")
    started = context.Event()
    first = context.Process(target=slow_bench, args=(project, "first", started))
    first.start()
    assert started.wait(10)
    second = context.Process(target=slow_bench, args=(project, "second", context.Event(), False))
    second.start()
    first.join(20)
    second.join(20)
    assert first.exitcode == 0 and second.exitcode == 0
    assert (project / "second" / "fit.spice").read_text() == "* second\n"
