"""Parts of a bench that need nothing from each other, run at once in forked processes."""

import contextlib
import io
import multiprocessing
import os
import resource
import sys


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def spare_cores():
    """Cores that the last minute's load leaves idle."""
    return max(0, (os.cpu_count() or 1) - int(os.getloadavg()[0] + 0.5))


def workers(wanted):
    """How many of `wanted` runs a bench starts at once. A bench at normal priority takes them all.
    One started at a lower priority takes only idle cores: when the sign-off's own jobs fill the
    machine, more processes than cores slow every run (the whole loop's locked run took 2255 s of CPU
    beside them, 1845 s without). BENCH_WORKERS, where set, caps the count on a shared machine."""
    cap = int(os.environ.get("BENCH_WORKERS", "0") or 0)
    if cap > 0:
        wanted = min(wanted, cap)
    if os.nice(0) == 0:
        return wanted
    return max(1, min(wanted, spare_cores()))


def _capture(function, arguments):
    printed = io.StringIO()
    before = children_cpu()
    try:
        with contextlib.redirect_stdout(printed):
            value = function(*arguments)
        return "value", value, printed.getvalue(), children_cpu() - before
    except Exception as error:  # noqa: BLE001 - handed to the bench
        return "error", error, printed.getvalue(), children_cpu() - before


def _run(function, arguments, send):
    try:
        send.send(_capture(function, arguments))
    finally:
        send.close()


def _finish(kind, value, printed, cpu, exitcode=None):
    sys.stdout.write(printed)
    sys.stdout.flush()
    if kind == "error":
        raise value if value is not None else RuntimeError(
            f"a bench part ended with exit code {exitcode} and no result")
    return value, cpu


class Part:
    """One part in a forked process, or in this one when `workers` gives no core to spare, in which
    case it runs when its value is asked for. What it prints is held back until then, so that
    figures from parts at once never share a line. Its CPU is that of the runs it started."""

    def __init__(self, function, *arguments, fork=None):
        self.function, self.arguments = function, arguments
        self.process = None
        if fork is None:
            fork = workers(2) > 1
        if not fork:
            return
        context = multiprocessing.get_context("fork")
        # the fork copies what is still buffered
        sys.stdout.flush()
        sys.stderr.flush()
        self.receive, send = context.Pipe(duplex=False)
        self.process = context.Process(target=_run, args=(function, arguments, send))
        self.process.start()
        send.close()

    def result(self):
        """The part's value and CPU seconds, after printing what it printed; its error is raised here."""
        if self.process is None:
            return _finish(*_capture(self.function, self.arguments))
        try:
            outcome = self.receive.recv()
        except EOFError:
            outcome = ("error", None, "", 0.0)
        finally:
            self.receive.close()
            self.process.join()
        return _finish(*outcome, exitcode=self.process.exitcode)

    def result_quietly(self):
        """As result, but returns what the part printed instead of printing it."""
        try:
            outcome = self.receive.recv()
        except EOFError:
            outcome = ("error", None, "", 0.0)
        finally:
            self.receive.close()
            self.process.join()
        if outcome[0] == "error":
            _finish(*outcome, exitcode=self.process.exitcode)
        return outcome[1:]

    def stop(self):
        """Ends the part at once, for a bench that fails before it needs the part's value."""
        if self.process is None:
            return
        if self.process.is_alive():
            self.process.terminate()
        self.process.join()
        self.receive.close()


def run_parts(parts):
    """{name: (function, arguments)} run at once, as many as `workers` gives; {name: (value, CPU s)}
    in the order given. Every part ends before the first error is raised."""
    items = list(parts.items())
    count = workers(len(items))
    forked = {name: Part(function, *arguments, fork=True) for name, (function, arguments) in items[:count - 1]}
    # the other parts run here, one after another, beside the forked ones
    outcomes = {name: _capture(function, arguments) for name, (function, arguments) in items[count - 1:]}
    for name, part in forked.items():
        try:
            outcomes[name] = ("value", *part.result_quietly())
        except Exception as failure:  # noqa: BLE001 - printed and raised in order below
            outcomes[name] = ("error", failure, "", 0.0)
    done = {}
    error = None
    for name, _ in items:
        try:
            done[name] = _finish(*outcomes[name])
        except Exception as failure:  # noqa: BLE001 - every part ends first
            error = error or failure
    if error is not None:
        raise error
    return done
