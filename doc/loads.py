# ---------------------------------------------------------------------------
# loads.py: writes doc/loads.md from make loads' logs
# ---------------------------------------------------------------------------

import argparse
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

from crossings import LogError, read_config, source_text

LIMIT_DEG = 55.0
COMMAND   = "command: "
BENCH     = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)+): (.*)$")
FIGURES   = re.compile(r"^\w+=\S+(, \w+=\S+)*$")
CLOSING   = "Not a sign-off."
SCALE     = {"f": 1e-3, "p": 1.0, "n": 1e3}
MODES     = ("slow", "fast")

# configuration, bench, corner run, sweep run, loops
VERSIONS = {
    "aalca": ("bench/loads.toml", "stab", "corners", "sweep", (("pm_deg", "feedback loop"),)),
    "aalca_fd": ("bench/loads_fd.toml", "stab_fd", "corners_fd", "sweep_fd",
                 (("pm_deg", "DM loop"), ("pm_cm_deg", "CM loop"))),
}


def picofarads(text):
    """A SPICE capacitance (0.5p, 750f, 2e-12) in pF."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpn]?)", text.strip())
    try:
        value = float(match[1]) * SCALE[match[2]] if match[2] else float(match[1]) * 1e12
    except (TypeError, ValueError):
        raise LogError(f"{text!r} is not a capacitance") from None
    if not math.isfinite(value) or value <= 0:
        raise LogError(f"{text!r} is not a capacitance")
    return round(value, 9)


def mode_of(text):
    value = float(text)
    if value not in (0.0, 1.0):
        raise ValueError(text)
    return MODES[int(value)]


# ---------------------------------------------------------------------------
# One run's log of signoff sim
# ---------------------------------------------------------------------------
def read_run(folder, run, bench, figures):
    """(command, {(corner, mode, load pF or None): {figure: deg}}, failures) of one run's log."""
    path = Path(folder) / f"{run}.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LogError(f"run {run}: cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith(COMMAND):
        raise LogError(f"run {run}: {path} does not start with the command that ran")
    command = lines[0][len(COMMAND):].strip()
    points, failures = {}, []
    for line in lines[1:]:
        match = BENCH.match(line)
        if match and match[1] == bench:
            corner, params, tail = match[2], dict(part.split("=", 1) for part in match[3].split()), match[4]
            try:
                mode = mode_of(params["fast"])
                load = picofarads(params["cload"]) if "cload" in params else None
            except (KeyError, ValueError, LogError):
                failures.append(f"run {run}: unreadable parameters in: {line}")
                continue
            where = f"{corner}, {mode} mode" + (f", {load:g} pF" if load is not None else "")
            if not FIGURES.match(tail):
                failures.append(f"run {run}: {bench} at {where} failed: {tail}")
                points[(corner, mode, load)] = {}
                continue
            printed = dict(part.split("=", 1) for part in tail.split(", "))
            values = {}
            for figure in figures:
                try:
                    values[figure] = float(printed[figure])
                except KeyError:
                    failures.append(f"run {run}: {bench} at {where} printed no {figure}")
                    continue
                except ValueError:
                    failures.append(f"run {run}: {bench} at {where} printed {figure}={printed[figure]}, not a number")
                    continue
                if not math.isfinite(values[figure]):
                    failures.append(f"run {run}: {bench} at {where} printed {figure}={printed[figure]}, not finite")
                    del values[figure]
            points[(corner, mode, load)] = values
        elif line.startswith("row ") or line.startswith("note:") or line.startswith(CLOSING) or not line.strip():
            continue
        else:
            failures.append(f"run {run}: unexpected line in the log: {line}")
    return command, points, failures


# ---------------------------------------------------------------------------
# Largest load holding the limit
# ---------------------------------------------------------------------------
def largest_load(loads, margins):
    """(load pF or None, text): up to the first sweep point below the limit, interpolated linearly in load."""
    if any(margin is None for margin in margins):
        return None, "not given: a sweep point failed"
    if margins[0] < LIMIT_DEG:
        return 0.0, f"below {loads[0]:g} pF"
    for k in range(1, len(loads)):
        if margins[k] < LIMIT_DEG:
            share = (margins[k - 1] - LIMIT_DEG) / (margins[k - 1] - margins[k])
            load = loads[k - 1] + share * (loads[k] - loads[k - 1])
            return load, f"{load:.2f} pF (interpolated between {loads[k - 1]:g} and {loads[k]:g} pF)"
    return math.inf, f"beyond {loads[-1]:g} pF"


def worst_pick(found):
    """The (name, (load, text)) of the smallest largest load; a failed series wins, as nothing is known."""
    return min(found.items(), key=lambda item: -1.0 if item[1][0] is None else item[1][0])


# ---------------------------------------------------------------------------
# Checks over the runs
# ---------------------------------------------------------------------------
def corner_check(runs, corners, worst_corner, failures):
    """Sentences naming each loop's least margin at 1 pF; a least margin off the swept corner fails."""
    sentences = []
    for version, (config, bench, corner_run, sweep_run, loops) in VERSIONS.items():
        points = runs[corner_run][1]
        for corner in corners:
            for mode in MODES:
                if (corner, mode, None) not in points:
                    failures.append(f"run {corner_run}: no {bench} figures at {corner}, {mode} mode")
        for figure, loop in loops:
            found = {(corner, mode): points[(corner, mode, None)][figure] for corner in corners for mode in MODES
                     if figure in points.get((corner, mode, None), {})}
            if not found:
                continue
            (corner, mode), value = min(found.items(), key=lambda item: item[1])
            sentences.append(f"{version}'s {loop} at {corner}, {mode} mode ({value:.2f} deg, run {corner_run})")
            if corner != worst_corner:
                failures.append(f"run {corner_run}: {version}'s least {loop} margin at 1 pF is at {corner}, "
                                f"{mode} mode ({value:.2f} deg), not at the swept corner {worst_corner}")
    return sentences


def sweep_series(runs, loads, worst_corner, failures):
    """{(version, loop, mode): margin at each load, None where it failed}."""
    series = {}
    for version, (config, bench, corner_run, sweep_run, loops) in VERSIONS.items():
        points = runs[sweep_run][1]
        for mode in MODES:
            for load in loads:
                if (worst_corner, mode, load) not in points:
                    failures.append(f"run {sweep_run}: no {bench} figures at {worst_corner}, {mode} mode, {load:g} pF")
        for figure, loop in loops:
            for mode in MODES:
                margins = [points.get((worst_corner, mode, load), {}).get(figure) for load in loads]
                series[(version, loop, mode)] = margins
                # the swept 1 pF must read as the deck's own 1 pF
                own = runs[corner_run][1].get((worst_corner, mode, None), {}).get(figure)
                swept = margins[loads.index(1.0)] if 1.0 in loads else None
                if own is not None and swept is not None and abs(own - swept) > 0.01:
                    failures.append(f"run {sweep_run}: {version}'s {loop} at 1 pF, {mode} mode, reads {swept:.2f} deg, "
                                    f"run {corner_run} {own:.2f} deg at the deck's own 1 pF")
    return series


# ---------------------------------------------------------------------------
# The document
# ---------------------------------------------------------------------------
def cell(value):
    return "failed" if value is None else f"{value:.2f}"


def rating(version, loop, mode, load, text, run, first, last):
    if load is None:
        return f"- {version}: no load range, since a sweep point of run {run} failed."
    if load == 0.0:
        return f"- {version}: no load of the sweep holds {LIMIT_DEG:g} deg ({loop}, {mode} mode, run {run})."
    if math.isinf(load):
        return f"- {version}: holds {LIMIT_DEG:g} deg at every load of the sweep, {first:g} to {last:g} pF (run {run})."
    routing = (f"which leaves {load - 1.0:.2f} pF for column routing beyond the ADC's 1 pF" if load > 1.0
               else "less than the ADC's 1 pF alone")
    return (f"- {version}: holds {LIMIT_DEG:g} deg up to {text}, set by its {loop} in {mode} mode (run {run}), "
            f"{routing}.")


def document(folder, worst_corner, corners, loads):
    configured = {corner["name"]: corner for corner in read_config(VERSIONS["aalca"][0])[0]}
    for corner in corners + [worst_corner]:
        if corner not in configured:
            raise LogError(f"corner {corner} is not in {VERSIONS['aalca'][0]}")
    runs, failures = {}, []
    for version, (config, bench, corner_run, sweep_run, loops) in VERSIONS.items():
        for run in (corner_run, sweep_run):
            command, points, more = read_run(folder, run, bench, [figure for figure, _ in loops])
            runs[run] = (command, points)
            failures += more
    worst = corner_check(runs, corners, worst_corner, failures)
    series = sweep_series(runs, loads, worst_corner, failures)

    sources = " ".join(source_text(*read_config(config)[2:]).replace("The figures", f"{version}'s figures")
                       for version, (config, *_rest) in VERSIONS.items())
    order = [(version, loop, mode) for version, entry in VERSIONS.items() for _, loop in entry[4] for mode in MODES]
    heads = [f"{version} {'' if len(VERSIONS[version][4]) == 1 else loop.split()[0] + ' '}{mode}"
             for version, loop, mode in order]
    figure_of = {(version, loop): figure for version, entry in VERSIONS.items() for figure, loop in entry[4]}
    corner_runs = " and ".join(entry[2] for entry in VERSIONS.values())
    sweep_runs = " and ".join(entry[3] for entry in VERSIONS.values())

    out = [
        "# AALCA: phase margin against output load",
        "",
        f"Generated by `make loads` (doc/loads.py over the output of signoff sim) on {datetime.date.today()}, "
        f"on the nominal sample. {sources} Design review RV9 asks for the load range over which the amplifier "
        "stays stable, since a chip's column routing adds to the column ADC's 1 pF: here the phase margin "
        "(Tian's injection, loop closed at DC, the worse of the amplify and reset phases) is swept from "
        f"{loads[0]:g} to {loads[-1]:g} pF at the worst corner, with the largest load that holds {LIMIT_DEG:g} deg. "
        "The load is the capacitance on each output (aalca_fd: on VOUTP and on VOUTN), in place of the stab "
        "benches' 1 pF.",
        "",
        "## 1. Runs",
        "",
        "These runs of signoff sim made every figure below, each in its own folder under build/loads/ with its "
        "log beside it (RUN.log).",
        "",
        "| run | version | what it ran | command |",
        "|---|---|---|---|",
    ]
    for version, (config, bench, corner_run, sweep_run, loops) in VERSIONS.items():
        out.append(f"| {corner_run} | {version} | {bench} at {', '.join(corners)}, both modes, 1 pF | "
                   f"`{runs[corner_run][0]}` |")
        out.append(f"| {sweep_run} | {version} | {bench} at {worst_corner}, both modes, each load | "
                   f"`{runs[sweep_run][0]}` |")

    out += [
        "",
        "## 2. Worst corner at 1 pF",
        "",
        f"Runs {corner_runs} gave these phase margins in deg at the benches' 1 pF (DM and CM: aalca_fd's "
        "differential and common-mode loops).",
        "",
        "| corner | process, supply, temperature | " + " | ".join(heads) + " |",
        "|---|---|" + "---|" * len(heads),
    ]
    for corner in corners:
        conditions = (f"{configured[corner]['process']}, {configured[corner]['vdd']:g} V, "
                      f"{configured[corner]['temp']:g} C")
        values = [cell(runs[VERSIONS[version][2]][1].get((corner, mode, None), {}).get(figure_of[(version, loop)]))
                  for version, loop, mode in order]
        out.append(f"| {corner} | {conditions} | " + " | ".join(values) + " |")
    out += ["", "The least margin of each loop is that of " + "; ".join(worst) + f". The load sweep runs at "
            f"{worst_corner}.", ""]

    out += [
        f"## 3. Phase margin against load at {worst_corner}",
        "",
        f"Runs {sweep_runs} gave these phase margins in deg at {worst_corner}, with the load on each output.",
        "",
        "| load (pF) | " + " | ".join(heads) + " |",
        "|---|" + "---|" * len(heads),
    ]
    for index, load in enumerate(loads):
        out.append(f"| {load:g} | " + " | ".join(cell(series[key][index]) for key in order) + " |")

    out += [
        "",
        f"## 4. Largest load holding {LIMIT_DEG:g} deg",
        "",
        f"From runs {sweep_runs}, the largest load that holds {LIMIT_DEG:g} deg: from {loads[0]:g} pF up to the "
        f"first sweep point below {LIMIT_DEG:g} deg, interpolated linearly in load between that point and the one "
        f"before it (\"beyond {loads[-1]:g} pF\" where every point holds it, \"below {loads[0]:g} pF\" where the "
        "first does not).",
        "",
        "| version | loop | slow mode | fast mode |",
        "|---|---|---|---|",
    ]
    ratings = []
    for version, entry in VERSIONS.items():
        found = {}
        for _, loop in entry[4]:
            for mode in MODES:
                found[(loop, mode)] = largest_load(loads, series[(version, loop, mode)])
            out.append(f"| {version} | {loop} | " + " | ".join(found[(loop, mode)][1] for mode in MODES) + " |")
        (loop, mode), (load, text) = worst_pick(found)
        ratings.append(rating(version, loop, mode, load, text, entry[3], loads[0], loads[-1]))
    out += ["", "Each version's load range is the least of its loops and modes:", ""] + ratings

    out += ["", "## 5. Failures", ""]
    if failures:
        out += ["These failed:", ""] + [f"- {failure}" for failure in failures]
    else:
        out.append("None: every run printed every figure, each loop's least margin at 1 pF lies at the swept "
                   "corner, and each sweep's 1 pF reads as the benches' own 1 pF.")
    out.append("")
    return "\n".join(out), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/loads.md from the logs of make loads")
    parser.add_argument("--logs", required=True, help="folder holding RUN.log for each run")
    parser.add_argument("--corner", required=True, help="the swept corner")
    parser.add_argument("--corners", required=True, help="the corners of the 1 pF runs, with commas")
    parser.add_argument("--loads", required=True, help="the swept loads, with commas (0.5p,1p)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        loads = sorted(set(picofarads(load) for load in args.loads.split(",")))
        text, failures = document(args.logs, args.corner, args.corners.split(","), loads)
    except (LogError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"loads.py: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for failure in failures:
        print(f"loads.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
