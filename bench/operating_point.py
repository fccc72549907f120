# ---------------------------------------------------------------------------
# operating_point.py: fails a run whose operating point was a fallback
# ---------------------------------------------------------------------------
# ngspice turns a failed operating point into a transient one and goes on: the circuit may then sit in a
# state that the bench never meant (a tail in triode, a latched output), and its figures would read as
# sound. A bench's post step runs this first, so such a run fails instead.

import sys
from pathlib import Path


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: operating_point.py RUN_FOLDER")
    path = Path(argv[1]) / "run.log"
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        sys.exit(f"operating_point: error: cannot read {path}: {error.strerror}")
    if "Transient op" in text:
        sys.exit(f"operating_point: error: {path}: the operating point converged only by ngspice's transient "
                 "fallback")
    if "Circuit:" not in text:
        sys.exit(f"operating_point: error: {path} is no ngspice log")


if __name__ == "__main__":
    main(sys.argv)
