# ---------------------------------------------------------------------------
# fpn.py: writes doc/fpn.md from make fpn's mismatch runs
# ---------------------------------------------------------------------------

import argparse
import datetime
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIDENCE = 0.95
VALUE      = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE     = re.compile(r"^(\S+)_sample_(\d+)$")
ROW_LINE   = re.compile(r"^row (\w+), ([^:]+): (\S+) .* of (\d+) samples\s*$")
CLOSING    = re.compile(r"^Not a sign-off\. (\w+) netlists")
ERROR_LINE = re.compile(r"error|failed|aborted|too small", re.I)
LATCHED    = re.compile(r"^offset_fd: (.*), so the offset is printed as")
TRANSIENT  = re.compile(r"transient op", re.I)


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# The runs and their figures
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    name: str
    config: str
    bench: str
    version: str


@dataclass(frozen=True)
class Figure:
    run: str
    version: str
    what: str
    printed: str
    unit: str
    decimals: int
    names: tuple
    rows: tuple = ()

    def value(self, printed):
        if self.names == ("voutp_v", "voutn_v", "vcm_v"):
            # output common mode less the VCM pin, in mV
            return 1e3 * ((printed["voutp_v"] + printed["voutn_v"]) / 2 - printed["vcm_v"])
        return printed[self.names[0]]


RUNS = (
    Run("offset", "bench/fpn.toml", "offset", "aalca"),
    Run("pedestal", "bench/fpn.toml", "pedestal", "aalca"),
    Run("offset_fd", "bench/fpn_fd.toml", "offset_fd", "aalca_fd"),
    Run("fb_caps", "bench/fpn_fb.toml", "fb_caps", "aalca_fb"),
)

FIGURES = (
    Figure("offset", "aalca", "Offset at VOUT, VOUT - VREF in reset", "offset.vos_mv", "mV", 3,
           ("vos_mv",), ("fpn_offset_mean", "fpn_offset_sigma")),
    Figure("pedestal", "aalca", "Reset pedestal, 2 ns RST edge, signed", "pedestal.pedestal_mv", "mV", 3,
           ("pedestal_mv",), ("fpn_pedestal_mean", "fpn_pedestal_sigma")),
    Figure("fb_caps", "aalca_fb", "Gain ratio Cin/Cf, error from 4", "fb_caps.ratio_err_pct", "%", 4,
           ("ratio_err_pct",), ("fpn_gain_mean", "fpn_gain_sigma")),
    Figure("offset_fd", "aalca_fd", "Differential offset, VOUTP - VOUTN in reset", "offset_fd.vos_mv", "mV", 3,
           ("vos_mv",), ("fpn_offset_mean", "fpn_offset_sigma")),
    Figure("offset_fd", "aalca_fd", "Output common mode less VCM, in reset",
           "offset_fd: (voutp_v + voutn_v) / 2 - vcm_v", "mV", 3, ("voutp_v", "voutn_v", "vcm_v")),
)

# Hand figures: cap_cmim matching 1 %um / sqrt(W L) per instance; aalca_fb's units are 18.205 um square,
# four in Cin and one in Cf, each its own instance
UNIT_SIGMA_PCT = 1.0 / 18.205
HAND = {
    "fb_caps.ratio_err_pct": (UNIT_SIGMA_PCT * math.sqrt(1 / 4 + 1),
                              "kit: cap_cmim 1 %um over one 18.205 um unit, times sqrt(1/4 + 1) for Cin's "
                              "four units and Cf's one"),
    "offset.vos_mv": (1.25, "design review RV7: the kit's Pelgrom terms alone, by hand"),
}


# ---------------------------------------------------------------------------
# Quantiles: regularized incomplete gamma and beta functions, by bisection
# ---------------------------------------------------------------------------
def gamma_lower(a, x):
    """Regularized lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    log_front = a * math.log(x) - x - math.lgamma(a)
    if x < a + 1:
        # series
        term = total = 1.0 / a
        for k in range(1, 1000):
            term *= x / (a + k)
            total += term
            if abs(term) < abs(total) * 1e-16:
                break
        return total * math.exp(log_front)
    # continued fraction, Lentz's method (its c, d and h)
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    h = d
    for k in range(1, 1000):
        numerator = -k * (k - a)
        b += 2
        d = numerator * d + b
        d = tiny if abs(d) < tiny else d
        c = b + numerator / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        h *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return 1.0 - math.exp(log_front) * h


def beta_regularized(a, b, x):
    """Regularized incomplete beta function I_x(a, b)."""
    if x <= 0:
        return 0.0
    if x >= 1:
        return 1.0
    if x > (a + 1) / (a + b + 2):
        return 1.0 - beta_regularized(b, a, 1 - x)
    log_front = (math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b)
                 + a * math.log(x) + b * math.log(1 - x))
    # continued fraction, Lentz's method
    tiny = 1e-300
    c, d = 1.0, 1 - (a + b) * x / (a + 1)
    d = 1 / (tiny if abs(d) < tiny else d)
    h = d
    for m in range(1, 1000):
        for numerator in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                          -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1 + numerator * d
            d = 1 / (tiny if abs(d) < tiny else d)
            c = 1 + numerator / c
            c = tiny if abs(c) < tiny else c
            h *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return math.exp(log_front) * h / a


def bisect(cdf, p, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if cdf(middle) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def chi2_quantile(p, df):
    return bisect(lambda x: gamma_lower(df / 2, x / 2), p, 0.0, df + 100 * math.sqrt(df) + 100)


def t_quantile(p, df):
    """Student's t quantile for p above one half."""
    return bisect(lambda t: 1 - 0.5 * beta_regularized(df / 2, 0.5, df / (df + t * t)), p, 0.0, 1e3)


# ---------------------------------------------------------------------------
# Statistics of one figure
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Stats:
    count: int
    mean: float
    mean_low: float
    mean_high: float
    sigma: float
    sigma_low: float
    sigma_high: float


def stats(values):
    """Mean with its t interval, sigma (n - 1) with its chi-square interval."""
    count = len(values)
    if count < 2:
        raise RunError(f"{count} sample(s) give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    tail = (1 - CONFIDENCE) / 2
    df = count - 1
    half = t_quantile(1 - tail, df) * sigma / math.sqrt(count)
    return Stats(count, mean, mean - half, mean + half, sigma,
                 sigma * math.sqrt(df / chi2_quantile(1 - tail, df)),
                 sigma * math.sqrt(df / chi2_quantile(tail, df)))


# ---------------------------------------------------------------------------
# One run: signoff sim's log and the samples' folders
# ---------------------------------------------------------------------------
@dataclass
class RunResult:
    run: Run
    command: str
    netlists: str
    lines: list
    rows: dict
    samples: dict
    failures: list


def read_command(run, lines, path, asked):
    if not lines or not lines[0].startswith("signoff sim "):
        raise RunError(f"{path} does not start with the signoff sim command that ran")
    words = lines[0].split()
    expected = {"config": run.config, "bench": run.bench, "--corner": "tt", "--samples": str(asked)}
    found = {"config": words[2] if len(words) > 2 else "", "bench": words[3] if len(words) > 3 else ""}
    for option in ("--corner", "--samples"):
        found[option] = words[words.index(option) + 1] if option in words[:-1] else ""
    wrong = [f"{key} {found[key] or 'missing'} (expected {value})" for key, value in expected.items()
             if found[key] != value]
    if "--seed" in words:
        wrong.append("--seed given (the record's seeds are 1 to the sample count)")
    if wrong:
        raise RunError(f"{path}: the command is not the record's: {'; '.join(wrong)}")
    return lines[0]


def printed_values(folder):
    """{name: text} of the `name = value` lines of a sample's ngspice log and post step, and its notes."""
    found, notes = {}, []
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
            match = VALUE.match(line)
            if match:
                found.setdefault(match[1].lower(), match[2])
            latched = LATCHED.match(line)
            if latched:
                notes.append(f"offset_fd.py: {latched[1]}")
            elif TRANSIENT.search(line):
                notes.append("the operating point fell back to a transient one")
            elif ERROR_LINE.search(line) and not match:
                notes.append(line.strip())
    return found, notes


def read_samples(run, base, asked, names):
    """{sample: {name: value}} of samples 1 to asked, and the failed ones as text."""
    bench = base / "spec" / run.bench
    if not bench.is_dir():
        raise RunError(f"{bench} is missing: the run made no sample")
    folders = {}
    for folder in bench.iterdir():
        match = SAMPLE.match(folder.name)
        if match and match[1].startswith("tt"):
            folders.setdefault(int(match[2]), []).append(folder)
    samples, failures = {}, []
    for number in range(1, asked + 1):
        where = f"{run.name}: sample {number} (seed {number})"
        if number not in folders:
            failures.append(f"{where}: no run folder, so fewer than {asked} samples")
            continue
        if len(folders[number]) > 1:
            raise RunError(f"{bench} holds sample {number} twice: {', '.join(folder.name for folder in folders[number])}")
        texts, notes = printed_values(folders[number][0])
        missing = [name for name in names if name not in texts]
        if missing:
            why = f" ({notes[-1]})" if notes else ""
            failures.append(f"{where}: printed no {', '.join(missing)}{why}")
            continue
        values = {}
        for name in names:
            try:
                values[name] = float(texts[name])
            except ValueError:
                values[name] = math.nan
        garbled = [f"{name} = {texts[name]}" for name in names if not math.isfinite(values[name])]
        latched = [note for note in notes if note.startswith("offset_fd.py:")]
        transient = [note for note in notes if note.startswith("the operating point")]
        if garbled:
            failures.append(f"{where}: garbled value {', '.join(garbled)}")
        elif latched:
            failures.append(f"{where}: {latched[0]}, so its figure (1000 mV) is left out of the statistics")
        elif transient:
            failures.append(f"{where}: {transient[0]}, so its figures are left out of the statistics")
        else:
            samples[number] = values
    return samples, failures


def read_run(run, runs, asked, names):
    path = runs / f"{run.name}.log"
    base = runs / run.name
    try:
        lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    command = read_command(run, lines, path, asked)
    rows, netlists = {}, ""
    for line in lines[1:]:
        row = ROW_LINE.match(line)
        if row:
            rows[row[1]] = (row[2], row[3], int(row[4]), line)
        closing = CLOSING.match(line)
        if closing:
            netlists = closing[1].lower()
    if not netlists:
        raise RunError(f"{path} has no closing line from signoff sim: the run did not finish")
    samples, failures = read_samples(run, base, asked, names)
    return RunResult(run, command, netlists, [line for line in lines[1:] if line.strip()], rows, samples, failures)


# ---------------------------------------------------------------------------
# Figures and their check against signoff's own rows
# ---------------------------------------------------------------------------
def figure_stats(figure, result, asked):
    """(Stats or None, failures) of one figure over the samples that gave one."""
    values = [figure.value(sample) for _, sample in sorted(result.samples.items())]
    failures = []
    if len(values) < asked:
        failures.append(f"{figure.printed}: {len(values)} of {asked} samples gave a value")
    found = stats(values) if len(values) >= 2 else None
    for row, statistic in zip(figure.rows if found else (), ("mean", "sigma")):
        if row not in result.rows:
            failures.append(f"{figure.printed}: signoff sim printed no row {row} in run {result.run.name}")
            continue
        status, text, count, _ = result.rows[row]
        if status != "measured" or count != asked:
            failures.append(f"{figure.printed}: row {row} {status} on {count} samples")
            continue
        try:
            theirs = float(text)
        except ValueError:
            raise RunError(f"row {row} of run {result.run.name} holds no number: {text}") from None
        ours = getattr(found, statistic)
        if not abs(ours - theirs) <= 1e-5 * abs(theirs) + 1e-12:
            failures.append(f"{figure.printed}: {statistic} {ours:.7g} from the samples, but signoff's row "
                            f"{row} reads {theirs:.7g}")
    return found, failures


def number(value, decimals):
    return f"{value:.{decimals}f}"


def interval(low, high, decimals):
    return f"{number(low, decimals)} to {number(high, decimals)}"


# ---------------------------------------------------------------------------
# The document
# ---------------------------------------------------------------------------
def document(runs_folder, asked):
    runs_folder = Path(runs_folder)
    names = {run.name: tuple(dict.fromkeys(name for figure in FIGURES if figure.run == run.name
                                           for name in figure.names)) for run in RUNS}
    results = {run.name: read_run(run, runs_folder, asked, names[run.name]) for run in RUNS}
    failures = [failure for result in results.values() for failure in result.failures]
    figures = []
    for figure in FIGURES:
        found, more = figure_stats(figure, results[figure.run], asked)
        figures.append((figure, found))
        failures += more
    number_of = {run.name: index + 1 for index, run in enumerate(RUNS)}

    out = ["# AALCA: column fixed-pattern record", ""]
    out += [
        f"Generated by `make fpn` (doc/fpn.py over signoff sim's runs) on {datetime.date.today()}. Each figure "
        f"comes from {asked} mismatch samples with the fixed seeds 1 to {asked}, at the typical corner (tt, 3.3 V, "
        "27 C) and, for the amplifier's benches, in fast mode. Design review RV7 asks for this record: the "
        "column's fixed-pattern figures, each with its 95% interval. Every leaf is simulated from the C-only "
        "extraction of its layout with the NWell junctions added (section 3 gives signoff sim's word for each "
        "run's netlists); fb_caps runs on aalca_fb alone.",
        "",
        "## 1. Fixed-pattern figures",
        "",
        "The table gives each figure's mean and sigma over the samples that printed it, each with its 95% "
        "interval (mean: Student's t; sigma: chi-square), and the run of section 3 that made it.",
        "",
        "| figure | version | printed as | unit | samples | mean | mean, 95% interval | sigma | sigma, 95% interval | run |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for figure, found in figures:
        run = f"{number_of[figure.run]} ({figure.run})"
        if found is None:
            out.append(f"| {figure.what} | {figure.version} | {figure.printed} | {figure.unit} | 0 | "
                       "failed | | failed | | " + run + " |")
            continue
        decimals = figure.decimals
        out.append(
            f"| {figure.what} | {figure.version} | {figure.printed} | {figure.unit} | {found.count} | "
            f"{number(found.mean, decimals)} | {interval(found.mean_low, found.mean_high, decimals)} | "
            f"{number(found.sigma, decimals)} | {interval(found.sigma_low, found.sigma_high, decimals)} | {run} |"
        )
    out += [
        "",
        "## 2. Hand figures against the record",
        "",
        "Each hand figure below is a sigma from the kit's matching coefficients, set beside the record's sigma "
        "and its interval.",
        "",
        "| figure | by hand | from | record's sigma | 95% interval | hand figure inside |",
        "|---|---|---|---|---|---|",
    ]
    for figure, found in figures:
        if figure.printed not in HAND:
            continue
        hand, source = HAND[figure.printed]
        decimals = figure.decimals
        if found is None:
            out.append(f"| {figure.what} | {number(hand, decimals)} {figure.unit} | {source} | failed | | |")
            continue
        inside = "yes" if found.sigma_low <= hand <= found.sigma_high else "no"
        out.append(f"| {figure.what} | {number(hand, decimals)} {figure.unit} | {source} | "
                   f"{number(found.sigma, decimals)} {figure.unit} | "
                   f"{interval(found.sigma_low, found.sigma_high, decimals)} {figure.unit} | {inside} |")
    out += [
        "",
        "## 3. Runs",
        "",
        "Each run is one signoff sim command, with its output folder under build/fpn/; the record configurations "
        "(bench/fpn.toml, bench/fpn_fd.toml, bench/fpn_fb.toml) include the sign-off configurations and add "
        f"stretch rows of {asked} samples, so signoff sim's own mean and sigma are checked against this "
        "record's.",
        "",
        "| run | version | configuration | bench | netlists | samples asked | samples with every figure | output folder |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, result in results.items():
        out.append(f"| {number_of[name]} | {result.run.version} | {result.run.config} | {result.run.bench} | "
                   f"{result.netlists} | {asked} | {len(result.samples)} | build/fpn/{name} |")
    out += ["", "The commands, in the order they ran:", "", "```"]
    out += [result.command for result in results.values()]
    out += ["```", "", "## 4. Failures", ""]
    if failures:
        out += ["These failed, and the record does not hold until they are mended:", ""]
        out += [f"- {failure}" for failure in failures]
    else:
        out.append(f"None: every sample of every run printed its figures, each run gave {asked} samples, and "
                   "signoff sim's own mean and sigma agree with the record's.")
    outside = [f"run {number_of[name]} ({name}): {line}" for name, result in results.items()
               for line in result.lines if line.startswith("row ") and line.split(",")[0][4:] not in
               {row for figure in FIGURES if figure.run == name for row in figure.rows}
               and not re.match(r"^row \w+, (met|measured)", line)]
    if outside:
        out += ["", "Rows of the included sign-off configurations that signoff sim also judged on these runs, "
                "at the typical corner only, and did not call met (outside the record):", ""]
        out += [f"- {line}" for line in outside]
    out += [
        "",
        "## 5. signoff sim's output",
        "",
        "Each run's output as signoff sim printed it: the benches' figures over the samples (least..greatest, "
        "sigma) and its rows.",
        "",
        "```",
    ]
    for name, result in results.items():
        out += [f"run {number_of[name]} ({name}):"] + [f"  {line}" for line in result.lines]
    out += ["```", ""]
    return "\n".join(out), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/fpn.md from the mismatch runs of make fpn")
    parser.add_argument("--runs", required=True, help="folder holding RUN.log and RUN/ for each run")
    parser.add_argument("--samples", type=int, required=True, help="samples each run was asked for")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text, failures = document(args.runs, args.samples)
    except (RunError, OSError) as error:
        print(f"fpn.py: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for failure in failures:
        print(f"fpn.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
