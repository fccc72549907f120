# ---------------------------------------------------------------------------
# wrdata.py: strict reader of ngspice wrdata tables
# ---------------------------------------------------------------------------

import re

import numpy as np

# wrdata writes every value as "% .Ne", so nan, inf and a cut number never match
NUMBER = re.compile(r"^-?\d\.\d+e[+-]\d+$")


class TableError(Exception):
    pass


def read_table(path, names, minimum_rows=2):
    """Rows of a table written with wr_singlescale and wr_vecnames, its header exactly names."""
    try:
        with open(path, encoding="ascii") as file:
            text = file.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TableError(f"{path} is not a text file") from None
    if not text.strip():
        raise TableError(f"{path} is empty")

    # Every line that wrdata writes ends with a line end, so a record cut mid-line ends without one.
    if not text.endswith("\n"):
        raise TableError(f"{path} is truncated: its last line is partial (no line end)")
    lines = text[:-1].split("\n")

    header = tuple(name.lower() for name in lines[0].split())
    if header != tuple(names):
        raise TableError(f"{path}: header {lines[0].strip()!r} is not wrdata's {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) or not all(NUMBER.match(field) for field in fields):
            raise TableError(
                f"{path} is truncated or corrupt: line {number} is not {len(names)} wrdata numbers "
                f"(partial or unparsable): {line.strip()!r}"
            )
        rows.append([float(field) for field in fields])
    if len(rows) < minimum_rows:
        raise TableError(f"{path} holds {len(rows)} rows, fewer than {minimum_rows}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise TableError(f"{path}: its {names[0]} runs backwards (not one analysis)")
    return data
