"""Parts of a bench that need nothing from each other, run at once in forked processes."""

import contextlib
import io
import multiprocessing
import resource
import sys


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run(function, arguments, send):
    printed = io.StringIO()
    before = children_cpu()
    try:
        with contextlib.redirect_stdout(printed):
            value = function(*arguments)
        send.send(("value", value, printed.getvalue(), children_cpu() - before))
    except Exception as error:  # noqa: BLE001 - handed to the bench
        send.send(("error", error, printed.getvalue(), children_cpu() - before))
    finally:
        send.close()


class Part:
    """One part in a forked process. What it prints is held back until the bench asks for its value,
    so that figures from parts at once never share a line. Its CPU is that of the runs it started."""

    def __init__(self, function, *arguments):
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
        try:
            kind, value, printed, cpu = self.receive.recv()
        except EOFError:
            kind, value, printed, cpu = "error", None, "", 0.0
        finally:
            self.receive.close()
            self.process.join()
        sys.stdout.write(printed)
        sys.stdout.flush()
        if kind == "error":
            raise value if value is not None else RuntimeError(
                f"a bench part ended with exit code {self.process.exitcode} and no result")
        return value, cpu


    def stop(self):
        """Ends the part at once, for a bench that fails before it needs the part's value."""
        if self.process.is_alive():
            self.process.terminate()
        self.process.join()
        self.receive.close()


def run_parts(parts):
    """{name: (function, arguments)} run at once; {name: (value, CPU s)} in the order given. Every part
    ends before the first error is raised."""
    started = {name: Part(function, *arguments) for name, (function, arguments) in parts.items()}
    done = {}
    error = None
    for name, part in started.items():
        try:
            done[name] = part.result()
        except Exception as failure:  # noqa: BLE001 - every part ends first
            error = error or failure
    if error is not None:
        raise error
    return done
