"""Bench parts run at once: values, printouts and errors come back to the bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import parts  # noqa: E402


def square(value):
    print(f"square_of = {value}")
    return value * value


def broken(message):
    print("broken_started = 1")
    raise ValueError(message)


def test_values_come_back_in_order_with_their_printouts(capsys):
    done = parts.run_parts({"b": (square, (3,)), "a": (square, (4,))})
    assert list(done) == ["b", "a"]
    assert done["b"][0] == 9 and done["a"][0] == 16
    assert capsys.readouterr().out.splitlines() == ["square_of = 3", "square_of = 4"]


def test_local_functions_need_no_pickling():
    offset = 5
    done = parts.run_parts({"local": (lambda value: value + offset, (2,))})
    assert done["local"][0] == 7


def test_an_error_is_raised_after_every_part_ends(capsys):
    with pytest.raises(ValueError, match="no tank"):
        parts.run_parts({"first": (broken, ("no tank",)), "second": (square, (2,))})
    assert "square_of = 2" in capsys.readouterr().out


def test_a_part_that_dies_is_an_error():
    def die():
        import os
        os._exit(3)

    with pytest.raises(RuntimeError, match="exit code 3"):
        parts.Part(die, fork=True).result()


def test_parts_run_here_in_order_when_no_core_is_spare(monkeypatch, capsys):
    monkeypatch.setattr(parts, "workers", lambda wanted: 1)
    done = parts.run_parts({"b": (square, (3,)), "a": (square, (4,))})
    assert [value for value, _ in done.values()] == [9, 16]
    assert capsys.readouterr().out.splitlines() == ["square_of = 3", "square_of = 4"]
    deferred = parts.Part(square, 5, fork=False)
    assert capsys.readouterr().out == ""
    assert deferred.result()[0] == 25
    assert capsys.readouterr().out == "square_of = 5\n"


def test_some_parts_forked_and_the_rest_here(monkeypatch, capsys):
    monkeypatch.setattr(parts, "workers", lambda wanted: 2)
    with pytest.raises(ValueError, match="late"):
        parts.run_parts({"one": (square, (2,)), "two": (broken, ("late",)), "three": (square, (3,))})
    assert capsys.readouterr().out.splitlines() == ["square_of = 2", "broken_started = 1", "square_of = 3"]
