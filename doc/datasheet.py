# ---------------------------------------------------------------------------
# datasheet.py: writes doc/datasheet.md from the last sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

MAIN         = "aalca"
MAIN_FD      = "aalca_fd"
SCHEMATIC    = "aalca_schematic"
SCHEMATIC_FD = "aalca_fd_schematic"
DRAWN        = ["aalca_ota", "aalca_comp", "aalca_bias", "aalca_fb", "aalca_fd_ota", "aalca_cmfb"]
LEAVES       = ["aalca_bias", "aalca_ota", "aalca_comp", "aalca_fb"]
LEAVES_FD    = ["aalca_fd_ota", "aalca_cmfb"]
PRODUCTS     = {"aalca_cell": "aalca", "aalca_fd_cell": "aalca_fd"}   # configuration: product cell

PLOTS      = {"settling": "plot_settling.png", "loopgain": "plot_loopgain.png", "noise": "plot_noise.png"}
LAYOUTS    = {cell: f"layout_{cell}.png" for cell in DRAWN}
PRODUCT_LAYOUTS = {cell: f"layout_{cell}.png" for cell in PRODUCTS.values()}
SCHEMATICS = {cell: f"schematic_{cell}.png" for cell in LEAVES + LEAVES_FD}

COUNTS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
WHERE = re.compile(r"^(\w+)(?: fast=([01]))?(?:,? (.+))?$")

# units by a figure's suffix
SUFFIX_UNITS = [
    ("_v_us", "V/us"), ("_ohm", "ohm"), ("_ns", "ns"), ("_us", "us"), ("_mhz", "MHz"), ("_khz", "kHz"), ("_db", "dB"), ("_deg", "deg"),
    ("_pct", "%"), ("_pf", "pF"), ("_ff", "fF"), ("_ua", "uA"), ("_na", "nA"), ("_mv", "mV"),
    ("_uv", "uV"), ("_nv", "nV/sqrt(Hz)"), ("_pc", "pC"), ("_um2", "um2"), ("_v", "V"),
]


class DatasheetError(Exception):
    pass


def unit_of(name):
    # A transconductance ends in _us like a time in microseconds: gm names read as microsiemens.
    if re.match(r"^gm\w*_us$", name):
        return "uS"
    for suffix, unit in SUFFIX_UNITS:
        if name.endswith(suffix):
            return unit
    return ""


def number(text, where):
    if not NUMBER.match(text.strip()):
        raise DatasheetError(f"{where}: {text.strip()!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text.strip()!r} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


# ---------------------------------------------------------------------------
# Configurations, includes followed
# ---------------------------------------------------------------------------
def read_config(path, seen=None, locked=False):
    seen = seen or set()
    path = Path(path).resolve()
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    seen.add(path)
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    result = {"corners": [], "rows": [], "goals": [], "benches": [], "cells": [], "drawn": []}
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more = read_config(ROOT / included, seen, locked=included.endswith(".limits.toml"))
        for key in result:
            result[key] += more[key]
    result["corners"] += config.get("corner", [])
    result["rows"] += [dict(row, locked=locked) for row in config.get("spec", [])]
    result["goals"] += config.get("goal", [])
    result["benches"] += [bench["name"] for bench in config.get("bench", [])]
    result["cells"] += config.get("library", {}).get("cells", [])
    result["drawn"] += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if config.get("kind") == "analog":
        result["drawn"] += config.get("library", {}).get("cells", [])
    return result


# ---------------------------------------------------------------------------
# One configuration's run: report.json, spec/table.md, spec/values.csv
# ---------------------------------------------------------------------------
def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    report["date"] = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report


def read_table_md(path):
    lines = read_text(path).splitlines()
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER or not re.match(r"^\|(---\|)+$", lines[1].strip()):
        raise DatasheetError(f"{path}: its header is not signoff's table header")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().split("|")]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise DatasheetError(f"{path} line {line_number} is garbled: {line!r}")
        about, limit, worst, unit, where, _, _, status = cells[1:-1]
        if worst:
            number(worst, f"{path} line {line_number}")
        elif status != "not measured":
            raise DatasheetError(f"{path} line {line_number}: no worst value, yet its status is {status!r}")
        rows.append({"about": about, "limit": limit, "worst": worst, "unit": unit, "where": where,
                     "status": status})
    if not rows:
        raise DatasheetError(f"{path} holds no row")
    return rows


def read_values(path):
    text = read_text(path)
    if not text.endswith("\n"):
        raise DatasheetError(f"{path} is truncated: its last line has no line end")
    values = {}
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: its header is not {','.join(VALUES_HEADER)}")
    for fields in reader:
        where = f"{path} line {reader.line_num}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where} is garbled: {','.join(fields)!r}")
        name, place, value, unit, netlist = fields
        if not re.match(r"^\w+$", name) or not WHERE.match(place):
            raise DatasheetError(f"{where} is garbled: {','.join(fields)!r}")
        if netlist not in ("schematic", "configured", "layout"):
            raise DatasheetError(f"{where}: unknown netlist {netlist!r}")
        values.setdefault(name, []).append({"where": place, "value": number(value, where), "unit": unit,
                                            "netlist": netlist})
    return values


def read_figures(path):
    """Every `name = number` line of a bench's log, in order."""
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match[1]] = number(match[2], f"{path}: {match[1]}")
    return figures


def short_about(about):
    depth = 0
    for index, char in enumerate(about):
        depth += {"(": 1, ")": -1}.get(char, 0)
        if char == "," and depth == 0:
            return about[:index]
    return about


def split_where(place):
    match = WHERE.match(place)
    if not match:
        raise DatasheetError(f"cannot read the place {place!r}")
    mode = {"1": "fast", "0": "slow"}.get(match[2], "")
    return match[1], mode, match[3] or ""


def source_of(config, row, netlist):
    if row["figure"].split(".")[0] in ("model", "model_fd"):
        return "model"
    schematic = [cell for cell in config["cells"] if cell not in config["drawn"]]
    if not config["drawn"]:
        return "schematic"
    if netlist == "schematic" and schematic:
        return f"extracted layout and {', '.join(schematic)} schematic"
    return "extracted layout"


def same(a, b):
    return abs(a - b) <= 1e-4 * max(abs(a), abs(b)) + 1e-12


class Run:
    """One configuration's sign-off run and its judged rows."""

    def __init__(self, name, runs, configs):
        self.name = name
        self.folder = Path(runs) / name
        self.config = read_config(Path(configs) / f"{name}.toml")
        self.report = read_report(self.folder)
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.rows = self.judge(read_table_md(self.folder / "spec" / "table.md"))

    def judge(self, table):
        by_about = {row["about"]: row for row in self.config["rows"]}
        items = {item["name"]: item for item in self.report["checks"].get("spec", {}).get("items", [])}
        rows = []
        for line in table:
            if line["about"] not in by_about:
                raise DatasheetError(f"{self.name}: table row {line['about']!r} is no row of its configuration")
            row = by_about[line["about"]]
            entries = self.values.get(row["name"], [])
            judged = dict(row, limit_text=f"{line['limit']} {line['unit']}".strip(), status=line["status"],
                          run=self.name, pending=items.get(row["name"], {}).get("pending", ""),
                          entries=entries)
            if not line["worst"]:
                if entries:
                    raise DatasheetError(f"{self.name}: {row['name']} has values but no worst value")
                judged.update(worst="", corner="", mode="", note="", source=source_of(self.config, row, ""))
                rows.append(judged)
                continue

            # The table's worst value must be one of values.csv's, at the same place.
            match = [entry for entry in entries if entry["where"] == line["where"]]
            if not match or not same(match[0]["value"], float(line["worst"])):
                raise DatasheetError(f"{self.name}: {row['name']}'s worst value {line['worst']} at "
                                     f"{line['where']} is not in values.csv")
            corner, mode, note = split_where(line["where"])
            judged.update(worst=f"{line['worst']} {line['unit']}".strip(), corner=corner, mode=mode, note=note,
                          source=source_of(self.config, row, match[0]["netlist"]))
            rows.append(judged)

        # every judged item of the report is in the table
        names = {row["name"] for row in rows}
        configured = {row["name"] for row in self.config["rows"]}
        for name in items:
            if name in configured and name not in names:
                raise DatasheetError(f"{self.name}: report.json judges {name}, which spec/table.md lacks")
        return rows

    def row(self, name):
        for row in self.rows:
            if row["name"] == name:
                return row
        raise DatasheetError(f"{self.name}: the run has no row {name}")

    def per_corner(self, name):
        """{(corner, mode): value} of a row's entries."""
        found = {}
        for entry in self.row(name)["entries"]:
            corner, mode, note = split_where(entry["where"])
            if not note:
                found[(corner, mode)] = entry["value"]
        if not found:
            raise DatasheetError(f"{self.name}: {name} has no value in values.csv")
        return found

    def date(self):
        return self.report["date"].strftime("%Y-%m-%d %H:%M UTC")


# ---------------------------------------------------------------------------
# Pictures and the README's diagram
# ---------------------------------------------------------------------------
class Pictures:
    def __init__(self, doc):
        self.doc = Path(doc)

    def link(self, name, alt):
        if not (self.doc / name).is_file():
            raise DatasheetError(f"the picture {self.doc / name} is missing")
        return f"![{alt}]({name})"

    def gallery(self, names, what):
        """One picture a cell, each followed by a blank line."""
        return [line for cell, name in names.items() for line in (self.link(name, f"{cell} {what}"), "")]


def readme_parts(path, number=0, count=len(LEAVES)):
    """The README's number-th block diagram and the list of blocks after it."""
    lines = read_text(path).splitlines()
    fences = [index for index, line in enumerate(lines) if line.startswith("```")]
    if len(fences) < 2 * number + 2:
        raise DatasheetError(f"{path} has no block diagram number {number + 1}")
    start, stop = fences[2 * number], fences[2 * number + 1]
    diagram = lines[start : stop + 1]
    blocks, inside = [], False
    for line in lines[stop + 1 :]:
        if line.startswith("- "):
            inside = True
        elif inside and not line.startswith("  "):
            break
        if inside:
            blocks.append(line)
    if sum(line.startswith("- **aalca_") for line in blocks) < count:
        raise DatasheetError(f"{path} has no list of {count} blocks after its diagram number {number + 1}")
    return diagram, blocks


def gate_area(netlist, net):
    """Gate area that a net drives in one leaf's netlist, um2: the sum of W L of the MOS gates on it."""
    area = 0.0
    for line in read_text(netlist).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("XM") or "mos" not in fields[5]:
            continue
        if fields[2] != net:
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            width, length = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise DatasheetError(f"{netlist}: {fields[0]} has no w and l in um") from None
        area += width * length
    if area == 0.0:
        raise DatasheetError(f"{netlist}: no MOS gate on {net}")
    return area


def read_pending(path):
    items = []
    for line in read_text(path).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: {line!r} has no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def git_commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git rev-parse --short HEAD failed: {error}") from None
    return done.stdout.strip()


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------
def row_table(rows):
    out = ["| row | figure | limit | worst | corner | mode | source | run | status |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        where = f"{row['corner']}, {row['note']}" if row["note"] else row["corner"]
        worst = row["worst"] or "none"
        status = row["status"] + (" (on the open list, section 14)" if row["pending"] else "")
        out.append(f"| {row['name']} | {short_about(row['about'])} | {row['limit_text']} | {worst} | {where} | "
                   f"{row['mode']} | {row['source']} | {row['run']} | {status} |")
    return out


def section_description(readme, pictures):
    diagram, blocks = readme_parts(readme, 0, len(LEAVES))
    diagram_fd, blocks_fd = readme_parts(readme, 1, len(LEAVES_FD))
    out = [
        "## 1. Description",
        "",
        "AALCA is a column readout amplifier for CMOS image sensors on IHP SG13G2. It is an inverting "
        "switched-capacitor stage with a gain of -Cin/Cf = -4 around a two-stage Miller op-amp, built from sg13_hv "
        "devices on a 3.3 V supply. In fast mode (MODE high) it settles a 1 V output step to 0.1% within 400 ns "
        "into a 1 pF column-ADC sampling capacitor. In slow mode (MODE low) every op-amp current drops to a "
        "quarter for low-frame-rate capture. The bias core and the quiet rail keep their current, so in slow "
        "mode the cell draws more than a quarter of its fast-mode supply current. It comes in two versions "
        "with the same gain, speed, supply-current limit and corners: aalca, single-ended, and aalca_fd, fully "
        "differential with common-mode feedback, for differential column ADCs.",
        "",
        "A conversion begins with RST high. The reset switch across Cf is then closed and holds VOUT at VREF plus "
        "the op-amp's offset. RST falls, the pixel column steps VIN down by up to 0.25 V, and VOUT rises by four "
        "times that step, from the 1.0 V reset level towards 2.0 V.",
        "",
        "aalca is built from four blocks, each an xschem schematic, joined as the diagram shows.",
        "",
        *diagram,
        "",
        "The four blocks are the following.",
        "",
        *blocks,
        "",
        "In aalca_fd the pixel column drives VINP and the column's reference VINN, each through its own Cin, and "
        "a reset switch closes across each Cf. VINP's 0.25 V step gives a 1 V differential step at VOUTP - VOUTN, "
        "each output moving 0.5 V about VCM, where the common-mode feedback holds their mean. Two blocks join "
        "the shared ones, as the diagram shows.",
        "",
        *diagram_fd,
        "",
        "The blocks of aalca_fd are the following.",
        "",
        *blocks_fd,
        "",
        "The schematics of the six blocks are pictured below.",
        "",
    ]
    return out + pictures.gallery(SCHEMATICS, "schematic")


def section_pins(netlists):
    rst = gate_area(Path(netlists) / "aalca_fb.spice", "RST")
    mode = gate_area(Path(netlists) / "aalca_bias.spice", "MODE")
    return [
        "## 2. Pins",
        "",
        "The product cell aalca has seven pins. RST and MODE take 0 V and VDD CMOS levels; the gate area that "
        "each drives is given for the chip's antenna check.",
        "",
        "| pin | direction | description | levels |",
        "|---|---|---|---|",
        "| VDD | supply | positive supply | 3.3 V nominal, 3.0 to 3.6 V |",
        "| VSS | supply | ground | 0 V |",
        "| VIN | input | pixel column, driven through the pixel source follower's impedance (5 kOhm in every "
        "testbench); its step comes at least 300 ns after RST falls, as in every testbench, while the quiet rail "
        "recovers | 2.0 V at reset, stepping down by up to 0.25 V |",
        "| VREF | input | reset level and the op-amp's non-inverting input, shared by the columns of a chip | "
        "1.0 V from a source of at most 500 Ohm, 5 pF to VSS at the pin |",
        "| VOUT | output | amplifier output, to the column ADC's sampling capacitor | 1.0 V at reset, up to 2.0 V; "
        "1 pF load |",
        f"| RST | input | reset: high closes the reset switch across Cf; drives {rst:.2f} um2 of gate | "
        "0 V low, VDD high; 2 ns edges in every testbench (a 200 ns edge draws 5.9 to 9.2 pC an edge through "
        "the first inverter, design review S9-3) |",
        f"| MODE | input | high selects fast mode, low slow mode; changed only while RST is high (section 8); "
        f"drives {mode:.2f} um2 of gate | 0 V low, VDD high |",
        "",
        "The product cell aalca_fd has nine pins, in the following table. VDD, VSS and MODE are as in aalca.",
        "",
        "| pin | direction | description | levels |",
        "|---|---|---|---|",
        "| VINP | input | pixel column, through the pixel source follower's impedance | 2.0 V at reset, stepping "
        "down by up to 0.25 V |",
        "| VINN | input | the column's reference, through the same impedance | held, 2.0 V in every testbench |",
        "| VCM | input | reset level and the common-mode feedback's reference | 1.0 V from a source of at most "
        "500 Ohm, 5 pF to VSS at the pin |",
        "| VOUTP, VOUTN | output | differential output, to the column ADC | each 1.0 V at reset and 0.5 to 1.5 V; "
        "1 pF a side |",
        f"| RST | input | reset: high closes both reset switches; drives {2 * rst:.2f} um2 of gate | 0 V low, "
        "VDD high |",
        f"| MODE | input | as in aalca; drives {mode:.2f} um2 of gate | 0 V low, VDD high |",
        "",
    ]


def section_conditions(config):
    out = [
        "## 3. Operating conditions",
        "",
        "AALCA is rated for a supply of 3.0 to 3.6 V and a temperature of -20 to 85 C. VREF (aalca) and VCM "
        "(aalca_fd) must be held at 1.0 V by a source of at most 500 Ohm with 5 pF of decoupling to VSS at the "
        "pin. Every testbench drives them that way. The reference is common to the columns of a chip, so its own "
        "noise is left out of the noise figures. Each output drives a 1 pF sampling capacitor, and each input "
        "comes through a 5 kOhm source impedance with 10 ns edges.",
        "",
        f"Every figure is judged at the {COUNTS.get(len(config['corners']), len(config['corners']))} corners of the "
        "following table, the same for both versions. The slow corners carry the kit's worst-case rppd and "
        "cap_cmim corners (wcs) and the fast corners the best-case ones (bcs).",
        "",
        "| corner | process | supply | temperature | rppd and cap_cmim |",
        "|---|---|---|---|---|",
    ]
    for corner in config["corners"]:
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                   f"{corner.get('res', 'typical')} |")
    return out + [""]


def section_runs(runs, intro):
    out = [
        intro + " Each run is `signoff run signoff/NAME.toml`, and the verdicts and dates of the runs are "
        "given in the following table.",
        "",
        "| run | configuration | verdict | date of the report |",
        "|---|---|---|---|",
    ]
    for run in runs:
        out.append(f"| {run.name} | signoff/{run.name}.toml | SIGNOFF {run.report['verdict']} | {run.date()} |")
    return out + [""]


def goal_rows(main):
    rows = []
    items = {item["name"]: item for item in main.report["checks"].get("goals", {}).get("items", [])}
    for goal in main.config["goals"]:
        name = goal["figure"]
        if name not in main.report["figures"]:
            raise DatasheetError(f"{main.name}: report.json has no figure {name}")
        value = main.report["figures"][name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{main.name}: the figure {name} is {value!r}")
        refs = [main.row(ref) for ref in re.findall(r"spec\.(\w+)", goal.get("value", ""))]
        corners = {(ref["corner"], ref["mode"]) for ref in refs}
        corner, mode = corners.pop() if len(corners) == 1 else ("", "")
        bound = f"at most {goal['max']:g}" if "max" in goal else f"at least {goal['min']:g}"
        status = items.get(name, {}).get("status", "")
        formula = goal.get("value", name).replace("spec.", "")
        rows.append({"name": name, "about": f"goal: {formula}", "limit_text":
                     f"{bound} {unit_of(name)}", "worst": f"{value:.5g} {unit_of(name)}", "corner": corner,
                     "mode": mode, "note": "", "source": refs[0]["source"] if refs else "", "run": main.name,
                     "status": {"pass": "met", "fail": "missed"}.get(status, status or "not judged"),
                     "pending": ""})
    return rows


def simulated(main):
    """A sentence on what the run simulates: drawn leaves from their extraction, the others' schematics."""
    drawn = [cell for cell in main.config["cells"] if cell in main.config["drawn"]]
    schematic = [cell for cell in main.config["cells"] if cell not in main.config["drawn"]]
    text = (f"The run {main.name} simulates its drawn leaves ({', '.join(drawn)}) from the C-only extraction of "
            "their layouts, with the NWell junctions that Magic leaves out added, and estimates the routes "
            "between the leaves.")
    if schematic:
        text += (f" {', '.join(schematic)} stays schematic with its wire-load estimates; the sign-off labels a "
                 "row \"met on the schematic\" whenever one simulated leaf is still schematic.")
    return text


def section_rows(number, title, main, schematic, pictures=None):
    binding = [row for row in main.rows if row["locked"] and not row.get("stretch")]
    dc_gain = [index for index, row in enumerate(binding) if row["name"] == "dc_gain"]
    place = dc_gain[0] + 1 if dc_gain else len(binding)
    binding[place:place] = [row for row in schematic.rows if row["name"] == "dc_gain_schematic"]
    own = ([row for row in main.rows if not row["locked"] and not row.get("stretch")]
           + [row for row in schematic.rows if row["name"] != "dc_gain_schematic" and not row.get("stretch")]
           + goal_rows(main))

    out = [
        f"## {number}. {title}",
        "",
        *section_runs([main, schematic], "Each figure below names the sign-off run that made it by its "
                      "configuration."),
        simulated(main) + " The source column names what was simulated. The specification holds the open-loop "
        f"gain on the schematic, so dc_gain is given from both runs, the second ({schematic.name}) simulating "
        "every leaf from its schematic.",
        "",
        "The specification's binding rows are given in the following table, each with its worst value over the "
        "corners and modes that the row names.",
        "",
        *row_table(binding),
        "",
        "The project holds these rows and goals of its own as well, in the same form.",
        "",
        *row_table(own),
        "",
    ]
    if pictures is None:
        return out
    return out + [
        "The settling of one output step at the typical corner in fast mode is plotted below, with the error "
        "against each edge's final value under it. The 0.1% band is 1 mV. The plot comes from `make plots`, "
        "which runs the settle bench at tt in fast mode.",
        "",
        pictures.link(PLOTS["settling"], "settling at tt, fast mode"),
        "",
        "The loop gain of both phases at tt in fast mode, by Tian's injection with the loop closed at DC, is "
        "plotted below (`make plots`, the stab bench). The reset phase, with a feedback factor near one, is the "
        "harder loop.",
        "",
        pictures.link(PLOTS["loopgain"], "loop gain at tt, fast mode"),
        "",
    ]


def section_stretch(number, mains):
    stretch = [row for main in mains for row in main.rows if row.get("stretch")]
    return [
        f"## {number}. Stretch rows",
        "",
        "The stretch rows are printed and gate nothing. The specification's and the project's own, for both "
        "versions, are given in the following table.",
        "",
        *row_table(stretch),
        "",
    ]


def section_mode(number, main):
    found = main.per_corner("mode_change_reset")
    corners = sorted({corner for corner, _ in found}, key=lambda name: [c["name"] for c in
                                                                         main.config["corners"]].index(name))
    figures = {}
    for corner in corners:
        for mode, fast in (("fast", 1), ("slow", 0)):
            if (corner, mode) not in found:
                raise DatasheetError(f"{main.name}: mode_change_reset has no value at {corner} into {mode} mode")
            log = main.folder / "spec" / "mode" / f"{corner}_fast_{fast}" / "post.log"
            read = read_figures(log)
            for name in ("t_mode_us", "dv_mode_mv"):
                if name not in read:
                    raise DatasheetError(f"{log} holds no {name}")
            if not same(read["t_mode_us"], found[(corner, mode)]):
                raise DatasheetError(f"{log}: t_mode_us {read['t_mode_us']} differs from values.csv")
            figures[(corner, mode)] = read
    row = main.row("mode_change_reset")
    out = [
        f"## {number}. Mode change and reset timing",
        "",
        "MODE must change only while RST is high. A change made while RST is low shifts the held output until the "
        "next reset (\"AALCA design review\", finding DR7). After a change made during reset, the reset must "
        "last long enough for the bias and the op-amp to settle in the new mode. The mode "
        "bench changes MODE from 50 ns to 2 us before RST falls and finds the least time from the change to the "
        "end of the reset after which the held levels, before and after a conversion, lie within 1 mV of those "
        "of an amplifier kept in the new mode. The stretch row mode_change_reset holds that time to "
        f"{row['limit_text']}, the reset that a fast-mode conversion gives. The bias is shared by both versions; "
        "the bench runs on aalca.",
        "",
        "The mode bench's figures are given per corner in the following table, from the run "
        f"{main.name} on the {source_of(main.config, row, row['entries'][0]['netlist'])}. The shift, signed, is "
        "that of a change made 150 ns after RST falls, read once the next conversion has settled, which the rule "
        "above avoids.",
        "",
        "| corner | reset needed, into fast mode | reset needed, into slow mode | shift with RST low, into fast "
        "mode | shift with RST low, into slow mode |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        fast, slow = figures[(corner, "fast")], figures[(corner, "slow")]
        out.append(f"| {corner} | {fast['t_mode_us']:.3f} us | {slow['t_mode_us']:.3f} us | "
                   f"{fast['dv_mode_mv']:.1f} mV | {slow['dv_mode_mv']:.1f} mV |")
    return out + [""]


def section_hold(number, main):
    droop = main.per_corner("hold_droop")
    pedestal = main.row("reset_pedestal")
    corners = [corner["name"] for corner in main.config["corners"] if (corner["name"], "slow") in droop]
    out = [
        f"## {number}. Reset and hold",
        "",
        "As RST falls the reset switch leaves a pedestal on the output, the row reset_pedestal "
        f"({pedestal['limit_text']}, section 4; {pedestal['worst']} at worst). In hold the switch's leakage moves "
        "the held output: the hold bench holds the output 1 ms after the rising step in slow mode, and the "
        "project's row hold_droop keeps that drift within the 0.1% band of the step, 1 mV/ms. The same bench "
        "then steps the supply by 0.1 V in hold and gives the held output's shift per volt, as information. "
        "Both versions share the reset switch; the bench runs on aalca.",
        "",
        f"The hold bench's figures are given per corner in the following table (run {main.name}).",
        "",
        "| corner | droop | shift per volt of supply step |",
        "|---|---|---|",
    ]
    for corner in corners:
        log = main.folder / "spec" / "hold" / f"{corner}_fast_0" / "run.log"
        read = read_figures(log)
        if "hold_supply_mv_v" not in read:
            raise DatasheetError(f"{log} holds no hold_supply_mv_v")
        out.append(f"| {corner} | {droop[(corner, 'slow')]:.3f} mV/ms | {read['hold_supply_mv_v']:.2f} mV/V |")
    return out + [""]


def section_noise(number, mains, pictures):
    corners = [corner["name"] for corner in mains[0].config["corners"]]
    out = [
        f"## {number}. Noise",
        "",
        "The noise figures are estimates. ngspice has no periodic noise analysis, so they come from .noise in "
        "the amplify phase with the reset switches open and a 100 GOhm bench resistor across each Cf, and they "
        "omit the reset switch's kT/C noise. The input-referred density, at VIN (aalca) or VINP (aalca_fd), is "
        "integrated over 1 kHz to 10 MHz in fast mode (noise_fast) and over 1 kHz to 2.5 MHz in slow mode "
        "(noise_slow). The reference's own noise is common to every column and is left out.",
        "",
        f"The integrated noise is given per corner in the following table (runs {' and '.join(m.name for m in mains)}). "
        f"The limits are {mains[0].row('noise_fast')['limit_text']} in fast mode and "
        f"{mains[0].row('noise_slow')['limit_text']} in slow mode, the second a stretch row.",
        "",
        "| corner | " + " | ".join(f"{m.name}, fast mode | {m.name}, slow mode" for m in mains) + " |",
        "|---|" + "---|---|" * len(mains),
    ]
    tables = [(main.per_corner("noise_fast"), main.per_corner("noise_slow")) for main in mains]
    for corner in corners:
        cells = []
        for fast, slow in tables:
            if (corner, "fast") not in fast or (corner, "slow") not in slow:
                raise DatasheetError(f"no noise_fast and noise_slow at {corner}")
            cells += [f"{fast[(corner, 'fast')]:.1f} uV", f"{slow[(corner, 'slow')]:.1f} uV"]
        out.append(f"| {corner} | " + " | ".join(cells) + " |")
    out += [
        "",
        "The input-referred density of aalca at tt in both modes is plotted below (`make plots`, the noise "
        "bench).",
        "",
        pictures.link(PLOTS["noise"], "input-referred noise density at tt"),
        "",
    ]
    return out


def record_table(path, header):
    """The first table of a record document whose header line starts with header, with its title."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path} has no title line")
    start = [index for index, line in enumerate(lines) if line.startswith(header)]
    if not start:
        raise DatasheetError(f"{path} has no table that starts {header!r}")
    table = []
    for line in lines[start[0]:]:
        if not line.startswith("|"):
            break
        table.append(line)
    if len(table) < 3:
        raise DatasheetError(f"{path}: the table that starts {header!r} has no rows")
    return lines[0][2:].strip(), table


def section_records(number, doc, records):
    out = [
        f"## {number}. Column records",
        "",
        "Two records are made outside the sign-off, by make targets whose results are committed with the date "
        "and the commands of their run. The fixed-pattern record runs 200 fixed mismatch seeds at the typical "
        "corner, where the sign-off's offset row runs 30, and gives each figure with its 95% interval. The load "
        "record sweeps the output load at the worst corner for phase margin and gives the largest load that "
        "holds 55 deg.",
        "",
    ]
    for target, (name, header, what) in records.items():
        title, table = record_table(Path(doc) / name, header)
        out += [f"{what} are given in the following table, from \"{title}\" (`make {target}`).", "", *table, ""]
    return out


def section_layout(number, cells, pictures):
    out = [
        f"## {number}. Layout",
        "",
        "Every leaf is drawn in Magic with the kit's device generators: the op-amp cores (aalca_ota, "
        "aalca_fd_ota), the compensation (aalca_comp), the bias (aalca_bias), the feedback network with the reset "
        "switch (aalca_fb) and the common-mode feedback (aalca_cmfb). Each is judged alone by a sign-off run of "
        "its own, with the kit's DRC deck, LVS against its schematic, its C-only extraction and its own rows on "
        "the extracted cell. The wiring capacitance includes the NWell junctions that Magic leaves out.",
        "",
        *section_runs(cells, "The figures of this section come from the drawn cells' own runs."),
        "The drawn cells' figures are given in the following table.",
        "",
        "| cell | area | wiring capacitance | DRC | LVS |",
        "|---|---|---|---|---|",
    ]
    for run in cells:
        figures = run.report["figures"]
        for key in (f"{run.name}.area_um2", f"{run.name}.wiring_fF"):
            if not isinstance(figures.get(key), (int, float)):
                raise DatasheetError(f"{run.name}: report.json has no figure {key}")
        checks = {}
        for check in ("drc", "lvs"):
            items = run.report["checks"].get(check, {}).get("items", [])
            if not items:
                raise DatasheetError(f"{run.name}: report.json has no {check} result")
            checks[check] = "; ".join(f"{item['status']}: {item['text']}" for item in items)
        out.append(f"| {run.name} | {figures[f'{run.name}.area_um2']:.1f} um2 | "
                   f"{figures[f'{run.name}.wiring_fF']:.1f} fF | {checks['drc']} | {checks['lvs']} |")
    out += [
        "",
        "Each drawn cell's own rows, on its extracted layout, are given in the following table.",
        "",
        *row_table([row for run in cells for row in run.rows]),
        "",
        f"The {COUNTS.get(len(cells), len(cells))} layouts are pictured below.",
        "",
    ]
    return out + pictures.gallery(LAYOUTS, "layout")


def section_products(number, products, pictures):
    out = [
        f"## {number}. Product cells",
        "",
        "Each product cell is drawn in Magic from its leaves' layouts, as they are signed off, with the routes "
        "between them and the supplies as TopMetal1 rails; its LEF abstract is lef/CELL.lef and its xschem "
        "symbol design/CELL.sym. Each is judged whole by a sign-off run of its own: the kit's DRC deck, LVS of "
        "the whole layout against the assembled SPICE, the LEF abstract against the layout, the committed LEF "
        "against the one just built, and the fast-mode settling of the whole extracted cell at every corner.",
        "",
        *section_runs(products, "The figures of this section come from the product cells' own runs."),
        "The product cells' figures are given in the following table.",
        "",
        "| cell | area | wiring capacitance | DRC | LVS | LEF |",
        "|---|---|---|---|---|---|",
    ]
    for run in products:
        cell = PRODUCTS[run.name]
        figures = run.report["figures"]
        for key in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
            if not isinstance(figures.get(key), (int, float)):
                raise DatasheetError(f"{run.name}: report.json has no figure {key}")
        checks = {}
        for check in ("drc", "lvs", "lef"):
            items = run.report["checks"].get(check, {}).get("items", [])
            if not items:
                raise DatasheetError(f"{run.name}: report.json has no {check} result")
            checks[check] = "; ".join(f"{item['status']}: {item['text']}" for item in items)
        out.append(f"| {cell} | {figures[f'{cell}.area_um2']:.1f} um2 | {figures[f'{cell}.wiring_fF']:.1f} fF | "
                   f"{checks['drc']} | {checks['lvs']} | {checks['lef']} |")
    out += [
        "",
        "Each product cell's own row, on its whole extracted layout, is given in the following table.",
        "",
        *row_table([row for run in products for row in run.rows]),
        "",
        "The two product cells are pictured below.",
        "",
    ]
    return out + pictures.gallery(PRODUCT_LAYOUTS, "layout")


def model_figures(main, bench):
    corners = [corner["name"] for corner in main.config["corners"]]
    figures = {}
    for corner in corners:
        log = main.folder / "spec" / bench / f"{corner}_fast_1" / "command.log"
        figures[corner] = read_figures(log)
        for name in ("t_model_ns", "t_xtor_ns", "settle_err_pct"):
            if name not in figures[corner]:
                raise DatasheetError(f"{log} holds no {name}")
    names = list(dict.fromkeys(name for corner in corners for name in figures[corner]))
    for name in names:
        for corner in corners:
            if name not in figures[corner]:
                raise DatasheetError(f"{main.name}: the {bench} bench printed {name} at some corners but not at "
                                     f"{corner}")
    table = ["| figure | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name in names:
        table.append(f"| {name} | {unit_of(name)} | " + " | ".join(f"{figures[c][name]:.4g}" for c in corners) + " |")
    return table


def section_model(number, main, main_fd):
    row = main.row("model_settle")
    return [
        f"## {number}. The models and their agreement",
        "",
        "The model of aalca, model/aalca.sv, is a timed real-number SystemVerilog module (1 ns/1 ps) with the "
        "pins VIN, VREF, RST, MODE and VOUT, stepped at 10 ps. It holds the input pair's current "
        "I5 tanh(gm1 vd / I5) into the Miller capacitor Cc, with the leak that sets A0, the second pole p2 and "
        "the zero z after it, the rising slew limit I7 over Cc and the output's load, the charge on INN through "
        "Cin, Cf and Cp, the 5 kOhm source and Cw at VIN, the reset switch's Ron, the input offset Vos and a "
        "seeded white input noise density en. VIN is the pixel column's voltage ahead of its 5 kOhm. A MODE "
        "change made with RST low is carried out with a warning and shifts the held output by the mode bench's "
        "shift at tt (section 8) until the next reset.",
        "",
        "The model of aalca_fd, model/aalca_fd.sv, has the pins VINP, VINN, VCM, RST, MODE, VOUTP and VOUTN and "
        "holds the same equations on each half: the pair's half current moves by (I5/2) tanh(gm1 vd / I5) into "
        "each side's Miller capacitor, so the differential slew is I5 / Cc, and a first-order common-mode loop "
        "with the transistors' common-mode crossover fcm holds the outputs' mean at VCM.",
        "",
        "Each model bench fits its model at each corner from block runs on the same netlists as the rows: the "
        "op-amp's open-loop response (A0, the gain-bandwidth product with gm1 = 2 pi GBW Cc, p2 and z, in both "
        "modes), the tail and second-stage currents at its operating point, the capacitors and Ron at 1 MHz, "
        "the offset bench's nominal sample, the noise bench's band-average density and, for aalca_fd, the "
        "common-mode loop's crossover from its stability bench. It then runs the settle bench's stimulus "
        "through the transistors and through the model in Icarus Verilog with the noise off, and compares their "
        f"0.1% settling times. The row model_settle holds the error to {row['limit_text']}, either way, for "
        "each version. A separate seeded run with the noise on is compared with the noise bench's figure, which "
        "the project's row model_noise holds to 20%. On the planted fault that draws aalca's tail at a quarter "
        "of its width, the model's tail current and falling slew rate fall to a quarter (\"AALCA design "
        "notes\", step 4).",
        "",
        f"The model bench's figures for aalca are given per corner in the following table (run {main.name}, "
        "fast mode).",
        "",
        *model_figures(main, "model"),
        "",
        f"The model bench's figures for aalca_fd are given per corner in the following table (run "
        f"{main_fd.name}, fast mode).",
        "",
        *model_figures(main_fd, "model_fd"),
        "",
    ]


def section_open(number, mains, others, pending):
    out = [
        f"## {number}. What is not met or not built",
        "",
        "The open list of the project is printed below as it stands. Its rows are still run and printed by the "
        "sign-off, and no release is made while one stands.",
        "",
    ]
    out += [f"- {key}: {reason}" for key, reason in pending]
    missed = [row for run in [*mains, *others] for row in run.rows
              if not row["status"].startswith("met") and not row["pending"]]
    out += [""]
    if missed:
        out += ["These rows were not met in the run and are not on the open list:", ""]
        out += [f"- {row['name']} ({row['run']}): {row['status']}" for row in missed]
    else:
        out.append("Every row that the run judged was met, apart from those on the open list.")
    return out + [""]


# ---------------------------------------------------------------------------
# The document
# ---------------------------------------------------------------------------
RECORDS = {
    "fpn": ("fpn.md", "| figure", "The fixed-pattern figures"),
    "loads": ("loads.md", "| version", "The largest loads that hold 55 deg"),
}


def document(runs, configs, doc, readme, pending_path, commit, netlists):
    main = Run(MAIN, runs, configs)
    main_fd = Run(MAIN_FD, runs, configs)
    schematic = Run(SCHEMATIC, runs, configs)
    schematic_fd = Run(SCHEMATIC_FD, runs, configs)
    cells = [Run(cell, runs, configs) for cell in DRAWN]
    products = [Run(name, runs, configs) for name in PRODUCTS]
    pictures = Pictures(doc)
    pending = read_pending(pending_path)

    out = [
        "# AALCA datasheet",
        "",
        f"This datasheet is generated by `make datasheet` (doc/datasheet.py) at commit {commit} from the last "
        f"sign-off runs, whose main reports ({MAIN}, {MAIN_FD}) are dated {main.date()} and {main_fd.date()}. "
        "Sections 4, 5, 11 and 12 list the runs. It is not edited by hand.",
        "",
    ]
    out += section_description(readme, pictures)
    out += section_pins(netlists)
    out += section_conditions(main.config)
    out += section_rows(4, "Binding rows of aalca", main, schematic, pictures)
    out += section_rows(5, "Binding rows of aalca_fd", main_fd, schematic_fd)
    out += section_stretch(6, [main, main_fd])
    out += section_hold(7, main)
    out += section_mode(8, main)
    out += section_noise(9, [main, main_fd], pictures)
    out += section_records(10, doc, RECORDS)
    out += section_layout(11, cells, pictures)
    out += section_products(12, products, pictures)
    out += section_model(13, main, main_fd)
    out += section_open(14, [main, main_fd], [schematic, schematic_fd, *cells, *products], pending)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.md from the last sign-off run")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), help="signoff's build/signoff folder")
    parser.add_argument("--configs", default=str(ROOT / "signoff"))
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the linked pictures")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--netlists", default=str(ROOT / "build"), help="the leaves' xschem netlists")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = document(args.runs, args.configs, args.doc, args.readme, args.pending, git_commit(), args.netlists)
    except DatasheetError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
