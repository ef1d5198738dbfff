import re
import subprocess
from pathlib import Path

from measure import MeasureError

TIMEOUT = 1200
FATAL = re.compile(r"error|abort|fail|timestep too small|singular|not positive", re.IGNORECASE)


# ngspice falls back from dynamic gmin stepping to true gmin or source stepping, and only a failed
# fallback leaves the operating point unsolved
FALLBACK_FAILED = "Warning: Dynamic gmin stepping failed"
FALLBACK_DONE = re.compile(r"^Note: (True gmin|Source) stepping completed$")


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: simulation log is missing")
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        if line.strip() == FALLBACK_FAILED and any(FALLBACK_DONE.match(later.strip()) for later in lines[number:]):
            continue
        if FATAL.search(line):
            raise MeasureError(f"{path}: line {number}: {line.strip()}")


def run(deck_path):
    """ngspice in batch mode in the deck's folder, with the log beside the deck"""
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck_path.name}: ngspice ran past {TIMEOUT} s") from None
    if done.returncode != 0:
        raise MeasureError(f"{deck_path.name}: ngspice exited with {done.returncode}, see {log}")
    check_log(log)
    return log
