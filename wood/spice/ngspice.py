"""Batch ngspice runner"""

import os
import re
import subprocess

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
FAILED = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
    r"no such command|unable to open|^\s*undefined parameter|too (few|many) parameters",
    re.I | re.M)


class RunError(Exception):
    pass


def spiceinit(folder, init=()):
    """Write the start-up file: signoff's own if it has one, always on one thread."""
    lines = SPICEINIT + list(init)
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and os.path.isfile(os.path.join(given, ".spiceinit")):
        with open(os.path.join(given, ".spiceinit")) as handle:
            lines = [line.rstrip() for line in handle if line.strip()]
    lines = ["set num_threads=1"] + [line for line in lines if "num_threads" not in line]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, text, name, init=()):
    """Run a deck as NAME.sp in batch mode in its folder and return what ngspice printed.

    INIT adds start-up lines, such as a kit's compiled models, where signoff gives none.
    The log goes to NAME.log beside it. A non-zero exit or any error line in the log
    raises RunError, since ngspice carries on and exits 0 after many failures.
    """
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder, init)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)

    # Start ngspice on this folder's start-up file
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not on the path")

    # Keep the log and check it
    output = done.stdout + done.stderr
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(output)
    if done.returncode:
        raise RunError(f"ngspice exited {done.returncode} on {deck} (see {log})")
    error = FAILED.search(output)
    if error:
        start = output.rfind("\n", 0, error.start()) + 1
        line = output[start:].splitlines()[0].strip()
        raise RunError(f"ngspice: {line} (see {log})")
    return done.stdout
