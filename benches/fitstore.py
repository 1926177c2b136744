"""Block fits shared by the benches of one run, stored under the hash of their inputs."""

import fcntl
import hashlib
import json
import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
STORE = ROOT / "build" / "fitstore"

# Everything the fit runs or reads besides the header and cells
SOURCES = (("benches", ("*.py", "*.sp", "*.spice")), ("model", ("*.va", "*.spice")),
           ("circuits", ("*.spice",)), ("build/osdi", ("*.osdi",)))


def source_files(root=ROOT):
    files = []
    for folder, patterns in SOURCES:
        for pattern in patterns:
            files += sorted((root / folder).glob(pattern))
    return files


def key(header, netlist, vdd, scope, root=ROOT):
    """Hash of the fit's inputs. A missing header, netlist or model is an error, never an empty input."""
    digest = hashlib.sha256()
    digest.update(f"scope={scope} vdd={float(vdd):.9g}\n".encode())
    named = [("header", Path(header)), ("cells", Path(netlist))]
    named += [(str(path.relative_to(root)), path) for path in source_files(root)]
    for label, path in named:
        if not path.is_file():
            raise ValueError(f"fitstore: no file {path}")
        content = path.read_bytes()
        if label in ("header", "cells"):
            # their comment lines name the bench
            content = b"\n".join(line for line in content.splitlines() if not line.lstrip().startswith(b"*"))
        digest.update(label.encode())
        digest.update(hashlib.sha256(content).digest())
    if not any(path.suffix == ".osdi" for path in source_files(root)):
        raise ValueError(f"fitstore: no Verilog-A models in {root / 'build/osdi'}: run make osdi")
    return digest.hexdigest()


def read_entry(entry):
    params = json.loads((entry / "params.json").read_text())
    if not params or not all(isinstance(value, (int, float)) for value in params.values()):
        raise ValueError(f"fitstore: {entry / 'params.json'} holds no parameters")
    return params


def shared_fit(folder, vdd, scope, measure, store=STORE, root=ROOT, wait=None):
    """The fit's parameters, with folder/fit.spice written, measured by `measure(folder, vdd, scope)`
    unless a bench of this run has already stored the same fit. A bench that does not wait measures
    its own fit while another bench holds the lock; by default only lower-priority benches wait."""
    folder = Path(folder)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("fitstore: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    name = key(header, netlist, vdd, scope, root)
    entry = store / name
    store.mkdir(parents=True, exist_ok=True)

    with open(store / f"{name}.lock", "w") as lock:
        # The loop bench runs at normal priority and sets CI's wall; it never waits on a lower-priority
        # bench's fit, and measures its own while another bench holds the lock.
        if wait is None:
            wait = os.nice(0) > 0
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            print(f"fitstore: the {scope} fit is being measured by another bench; measuring our own", file=sys.stderr)
            return measure(folder, vdd, scope)
        if (entry / "params.json").is_file():
            params = read_entry(entry)
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(entry / "fit.spice", folder / "fit.spice")
            source = (entry / "source").read_text().strip()
            print(f"fit: the {scope} fit of {source}, with the same header, cells and sources, read from "
                  f"{entry}", file=sys.stderr)
            for parameter, value in params.items():
                print(f"{parameter} = {value:.6g}")
            print("fit_shared = 1")
            print("fit_cpu_s = 0.0")
            sys.stdout.flush()
            return params

        params = measure(folder, vdd, scope)
        partial = store / f"{name}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        (partial / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        shutil.copy(folder / "fit.spice", partial / "fit.spice")
        (partial / "source").write_text(f"{folder}\n")
        partial.rename(entry)
        print("fit_shared = 0")
        sys.stdout.flush()
        return params
