"""Running ngspice decks from a command bench (benches/model_bench.py, benches/corr_bench.py): one batch
ngspice a deck, one thread, its output in NAME.log beside the deck; a run fails on a non-zero exit, an error
line in its log, or a table it should have written and did not."""
import os
import re
import subprocess

from wrdata import MeasureError

NGSPICE = os.environ.get("NGSPICE", "ngspice")

# Lines of an ngspice log that void a run. "has already run" is d_cosim's refusal of a second analysis.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|"
                        r"cannot|could not|unknown (subckt|model|parameter)|has already run", re.IGNORECASE)


def start(folder, name, deck):
    """Write deck to folder/NAME.sp and start ngspice on it; return (process, open log)."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = open(os.path.join(folder, name + ".log"), "w")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.Popen([NGSPICE, "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    except OSError as e:
        log.close()
        raise MeasureError(f"cannot run {NGSPICE}: {e.strerror}") from e
    return proc, log


def finish(folder, name, proc, log, tables):
    """Wait for the run; raise on a non-zero exit, an error line in its log, or a missing table of tables."""
    code = proc.wait()
    log.close()
    try:
        with open(os.path.join(folder, name + ".log")) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"{name}: cannot read its log: {e.strerror}") from e
    bad = [ln for ln in text.split("\n") if ERROR_LINE.search(ln)]
    if code != 0:
        raise MeasureError(f"{name}: ngspice exited {code} (see {os.path.join(folder, name)}.log)")
    if bad:
        raise MeasureError(f"{name}: ngspice reported: {bad[0].strip()[:160]}")
    for t in tables:
        if not os.path.isfile(os.path.join(folder, t)):
            raise MeasureError(f"{name}: ngspice wrote no {t}")
