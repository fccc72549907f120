# ---------------------------------------------------------------------------
# offset_fd.py: differential offset from the offset_fd bench's log
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

LEVELS  = ("voutp_v", "voutn_v", "vcm_v")
VALUE   = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
BAND_V  = 0.050       # each output within 50 mV of VCM in reset (design review FD4)
FAILING = 1000.0      # mV, the figure of a latched or transient operating point


class LogError(Exception):
    pass


def read_levels(text):
    """The printed levels, and whether ngspice fell back to a transient operating point."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in LEVELS:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise LogError(f"{line.strip()!r} holds no number") from None
    missing = [name for name in LEVELS if name not in found]
    if missing:
        raise LogError(f"the log prints no {', '.join(missing)}")
    return found, bool(re.search(r"transient op", text, re.I))


def offset_mv(levels, transient):
    """(vos_mv, why): why is empty when the operating point is a sound one."""
    if transient:
        return FAILING, "the operating point fell back to a transient one"
    off = [name for name in ("voutp_v", "voutn_v") if abs(levels[name] - levels["vcm_v"]) > BAND_V]
    if off:
        return FAILING, f"{' and '.join(off)} lie more than 50 mV from VCM"
    return 1e3 * (levels["voutp_v"] - levels["voutn_v"]), ""


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: offset_fd.py RUN_FOLDER")
    path = Path(argv[1]) / "run.log"
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        sys.exit(f"offset_fd: error: cannot read {path}: {error.strerror}")
    try:
        levels, transient = read_levels(text)
    except LogError as error:
        sys.exit(f"offset_fd: error: {path}: {error}")

    # message lines never hold " = ", which the sign-off would judge as a figure
    vos, why = offset_mv(levels, transient)
    if why:
        print(f"offset_fd: {why}, so the offset is printed as {FAILING:.0f} mV")
    print(f"vos_mv = {vos:.4f}")

    # the output common mode's distance from VCM in reset, which the start-up row's 20 mV band must hold
    cm = 1e3 * abs((levels["voutp_v"] + levels["voutn_v"]) / 2 - levels["vcm_v"])
    print(f"vcm_reset_mv = {FAILING if why else cm:.4f}")


if __name__ == "__main__":
    main(sys.argv)
