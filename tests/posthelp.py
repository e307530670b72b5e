"""Shared routines of the measurement tests: run a post script's main() in a folder and collect its figures."""
import io
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.normpath(os.path.join(HERE, "..", "benches"))
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)


def figures(module, folder):
    """Run module.main(folder); return {name: value} of the 'name = number' lines it prints."""
    old = sys.stdout
    sys.stdout = io.StringIO()
    try:
        module.main(folder)
        out = sys.stdout.getvalue()
    finally:
        sys.stdout = old
    got = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ", 1)
            got[k.strip()] = float(v)
    return got


def run_script(name, folder):
    """Run benches/NAME as the bench runs it, in folder; return the completed process."""
    return subprocess.run([sys.executable, os.path.join(BENCHES, name)], cwd=folder, capture_output=True,
                          text=True)


def write_table(path, times, columns):
    """Write a wrdata-style table: for each column, the time then the value."""
    with open(path, "w") as f:
        for k, t in enumerate(times):
            f.write(" ".join(f"{t:.9e} {col[k]:.9e}" for col in columns) + "\n")
