# ---------------------------------------------------------------------------
# crossings.py: writes doc/crossings.md from make crossings' logs
# ---------------------------------------------------------------------------

import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCH_LINE = re.compile(r"^(\w+) (\S+) fast=(\S+): (.*)$")
FIGURES    = re.compile(r"^\w+=[-+0-9.eE]+(, \w+=[-+0-9.eE]+)*$")
ROW_LINE   = re.compile(r"^row (\w+), ([^:]+): (.*)$")
ROW_VALUE  = re.compile(r"^(\S+) (\S+) \(at (?:most|least) [^)]*\)")
CLOSING    = "Not a sign-off."

BLOCK = {
    "startup": "the bias",
    "olgain": "the op-amp",
    "stab": "the compensation",
    "settle": "the feedback network and the whole amplifier",
    "startup_fd": "the bias and the common-mode clamp",
    "olgain_fd": "the differential op-amp and its common-mode feedback",
    "stab_fd": "the compensation and the common-mode loop",
    "settle_fd": "the feedback networks and the whole differential amplifier",
}

CROSSING = {
    "ss_cold": "slow and cold (the configured ss_cold corner)",
    "ff_hot_low": "fast and hot at low supply",
    "ss_hot_bcs": "passives against transistors: low R and C, slow transistors",
    "ff_cold_wcs": "passives against transistors: high R and C, fast transistors",
}


class LogError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration: corners and rows, includes followed
# ---------------------------------------------------------------------------
def read_config(path, seen=None):
    """(corners, rows, leaves, drawn leaves) of a configuration and the files that it includes."""
    seen = seen or set()
    path = (ROOT / path).resolve()
    if path in seen:
        raise LogError(f"{path} includes itself")
    seen.add(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners, rows, leaves, drawn = [], [], [], []
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more = read_config(included, seen)
        corners += more[0]
        rows += more[1]
        leaves += more[2]
        drawn += more[3]
    leaves += config.get("library", {}).get("cells", [])
    drawn += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return corners + config.get("corner", []), rows + config.get("spec", []), leaves, drawn


def source_text(leaves, drawn):
    schematic = [leaf for leaf in leaves if leaf not in drawn]
    if not drawn:
        return "The figures come from the schematics."
    text = (f"The figures come from the C-only extraction of the drawn leaves ({', '.join(drawn)}, with "
            "their NWell junctions)")
    if not schematic:
        return text + "."
    return (text + f" and from the schematics of the others ({', '.join(schematic)}). signoff sim calls a "
            "figure \"met on the schematic\" while any leaf is schematic.")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {row.get('unit', '')}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {row.get('unit', '')}".strip())
    return ", ".join(parts)


# ---------------------------------------------------------------------------
# One corner's log of signoff sim
# ---------------------------------------------------------------------------
def read_log(path, corner, benches):
    """(bench lines, {row: (cell text, met)}, failures) of one corner."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error.strerror}") from None
    figures, rows, failures = [], {}, []
    ran = set()
    for line in lines:
        bench = BENCH_LINE.match(line)
        row = ROW_LINE.match(line)
        if bench and bench.group(2) == corner:
            ran.add(bench.group(1))
            figures.append(line)
            if not FIGURES.match(bench.group(4)):
                failures.append(f"{corner}: bench {bench.group(1)} at fast={bench.group(3)} failed: {bench.group(4)}")
        elif row:
            name, status, detail = row.groups()
            met = status.startswith("met")
            value = ROW_VALUE.match(detail)
            cell = f"{value.group(1)} {value.group(2)}, {status}" if value else status
            rows[name] = (cell, met)
            if not met:
                failures.append(f"{corner}: row {name} {status}: {detail}")
        elif line.startswith(CLOSING) or line.startswith("note:") or not line.strip():
            continue
        else:
            failures.append(f"{corner}: unexpected line in the log: {line}")
    for bench in benches:
        if bench not in ran:
            failures.append(f"{corner}: bench {bench} printed nothing")
    if not rows:
        failures.append(f"{corner}: no row was judged")
    return figures, rows, failures


# ---------------------------------------------------------------------------
# The document
# ---------------------------------------------------------------------------
def document(config, corners, benches, logs, title):
    all_corners, all_rows, leaves, drawn = read_config(config)
    by_name = {corner["name"]: corner for corner in all_corners}
    for name in corners:
        if name not in by_name:
            raise LogError(f"corner {name} is not in {config}")
    results = {name: read_log(Path(logs) / f"{name}.log", name, benches) for name in corners}
    judged = [row for row in all_rows if any(row["name"] in results[name][1] for name in corners)]
    failures = [failure for name in corners for failure in results[name][2]]

    out = [f"# {title}", ""]
    out += [
        f"Generated by `make crossings` (doc/crossings.py over the output of signoff sim) on "
        f"{datetime.date.today()}, on the nominal sample. {source_text(leaves, drawn)} "
        "The specification asks, before the corners count as closed, for each block's shortest bench to run once "
        "outside CI at the crossings that its ranges allow. These benches ran: "
        + ", ".join(f"{bench} ({BLOCK[bench]})" if bench in BLOCK else bench for bench in benches)
        + ". Each ran in the modes that its rows name.",
        "",
        "## 1. Crossing corners",
        "",
        f"The crossings are the following corners of the crossing configuration ({config}), which adds them "
        "to the sign-off configuration.",
        "",
        "| corner | crossing | process | supply | temperature | rppd and cap_cmim |",
        "|---|---|---|---|---|---|",
    ]
    for name in corners:
        corner = by_name[name]
        passives = corner.get("res", "typ") if corner.get("res") == corner.get("cap") else (
            f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}")
        out.append(
            f"| {name} | {CROSSING.get(name, '')} | {corner['process']} | {corner['vdd']:g} V | "
            f"{corner['temp']:g} C | {passives} |"
        )
    out += [
        "",
        "## 2. Rows at the crossings",
        "",
        "Each row was judged by signoff sim against the specification's limit at each crossing, worst over the "
        "modes that the row names.",
    ]
    fewer = [f"{row['name']} ({', '.join(row['corners'])})" for row in judged if "corners" in row]
    if fewer:
        out.append(
            "Rows that the specification holds at fewer corners, "
            f"{', '.join(fewer)}, are judged here with the same limit at every crossing."
        )
    out += ["", "| row | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in judged:
        cells = [results[name][1].get(row["name"], ("not judged", False))[0] for name in corners]
        out.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    out += ["", "## 3. Failures", ""]
    if failures:
        out.append("These failed at the crossings:")
        out.append("")
        out += [f"- {failure}" for failure in failures]
    else:
        out.append("Every row that ran was met at every crossing, and every bench printed its figures.")
    out += [
        "",
        "## 4. Bench figures",
        "",
        "Each line is one bench at one crossing and mode, as signoff sim printed it, in the rows' units.",
        "",
        "```",
    ]
    for name in corners:
        out += results[name][0]
    out += ["```", ""]
    return "\n".join(out), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/crossings.md from the logs of make crossings")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--config", required=True)
    parser.add_argument("--logs", required=True, help="folder holding CORNER.log for each corner")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="AALCA: each block's shortest bench at the corner crossings")
    args = parser.parse_args(argv)
    try:
        text, failures = document(args.config, args.corners, args.benches, args.logs, args.title)
    except (LogError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings.py: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for failure in failures:
        print(f"crossings.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
