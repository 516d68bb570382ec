#!/usr/bin/env python3
"""The step bench's residual against the jammer step's completion, relative to the reset's opening."""

import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_tables as tables  # noqa: E402
from montecarlo import logged_figure  # noqa: E402
from signoff_tables import ReportError  # noqa: E402

BENCH = "step"
OPENING = "release2_us"    # printed by the deck: the reset opens after CW-on
COMMON_MODE = "vocm_v"
STROBE = "t_cw"
DELAY = "step_delay"
EDGE = "step_edge"

# A channel whose outputs have collapsed together (to 0 V or to a rail) shows almost no differential
# residual, so a run counts as met only while its output common mode stays within this of vdd/2.
# The step bench's 100 samples at tt spread over 16 to 20 mV.
COMMON_MODE_BAND = 0.1

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
WHERE = re.compile(r"(?P<corner>\S+)(?P<point>(?: \w+=\S+)+) sample (?P<sample>\d+)")
PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.I | re.M)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


# NUMBERS AND DECKS

def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ReportError(f"{text!r} is not a number")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ReportError(f"{text!r} is not finite")
    return value


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-15)


def run_parameters(folder):
    """The .param values of a run's deck; signoff adds its own lines after the deck's, and the last one holds."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    found = {}
    for line in PARAM_LINE.findall(path.read_text()):
        for name, value in ASSIGNMENT.findall(line):
            found[name.lower()] = value
    return found


def run_value(folder, parameters, name):
    if name not in parameters:
        raise ReportError(f"{folder}/run.sp: no .param {name}")
    try:
        return spice_number(parameters[name])
    except ReportError as error:
        raise ReportError(f"{folder}/run.sp: .param {name}: {error}") from None


def step_timing(folder):
    """CW-on, the step's delay after it and its edge time, in seconds, as the run's deck set them."""
    parameters = run_parameters(folder)
    return tuple(run_value(folder, parameters, name) for name in (STROBE, DELAY, EDGE))


def opening(folder):
    """When the reset opened after CW-on in this run, in seconds from the run's start."""
    return logged_figure(Path(folder), OPENING) * 1e-6


# SWEEPS

@dataclass
class Sweep:
    folder: Path
    names: list
    points: list    # one tuple of values for each point, in the order of names
    labels: list

    @classmethod
    def parse(cls, words):
        """FOLDER NAME=VALUES ..., as the sweep was given to signoff sim's --at."""
        if len(words) < 2:
            raise ReportError(f"sweep {' '.join(words)}: give its folder and at least one NAME=VALUES")
        names, lists = [], []
        for word in words[1:]:
            name, equals, values = word.partition("=")
            if not equals or not re.fullmatch(r"\w+", name) or not values:
                raise ReportError(f"sweep {words[0]}: {word!r} is not NAME=VALUES")
            if name.lower() in names:
                raise ReportError(f"sweep {words[0]}: {name} is given twice")
            names.append(name.lower())
            lists.append([(f"{name.lower()}={value}", spice_number(value)) for value in values.split(",")])
        points = list(itertools.product(*lists))
        return cls(Path(words[0]), names, [tuple(value for _, value in point) for point in points],
                   [" ".join(text for text, _ in point) for point in points])

    def point_of(self, swept):
        """Index of the point that a run's where names, or None."""
        if sorted(swept) != sorted(self.names):
            return None
        for index, point in enumerate(self.points):
            if all(same(swept[name], value) for name, value in zip(self.names, point)):
                return index
        return None


@dataclass
class Run:
    corner: str
    sample: int
    point: str
    strobe: float
    delay: float
    edge: float
    opening: float
    residual_mv: float
    limit_mv: float
    common_mode: float
    vdd: float

    @property
    def live(self):
        return abs(self.common_mode - self.vdd / 2) <= COMMON_MODE_BAND

    @property
    def met(self):
        return self.live and self.residual_mv <= self.limit_mv

    @property
    def status(self):
        if not self.live:
            return "missed, outputs collapsed"
        return "met" if self.met else "missed"

    @property
    def completion(self):
        return self.strobe + self.delay + self.edge

    @property
    def to_opening(self):
        """Negative when the step is complete before the reset opens."""
        return self.completion - self.opening


def residual_row(config, name):
    rows = [row for row in config.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise ReportError(f"the configuration has {len(rows)} rows named {name}")
    row = rows[0]
    if tables.bench_of(row) != BENCH or "max" not in row or "min" in row:
        raise ReportError(f"row {name} is not a lone upper limit on a figure of the {BENCH} bench")
    return row


def parse_where(where):
    match = WHERE.fullmatch(where)
    if not match:
        raise ReportError(f"where {where!r} names no corner, swept point and sample")
    swept = {}
    for word in match["point"].split():
        name, _, value = word.partition("=")
        swept[name.lower()] = spice_number(value)
    return match["corner"], swept, int(match["sample"])


def read_sweep(sweep, row, corners, samples):
    """A Run for every corner, point and sample of a sweep, each checked against its run folder."""
    spec = sweep.folder / "spec"
    values = [value for value in tables.read_values(spec / "values.csv") if value.row == row["name"]]
    if not values:
        raise ReportError(f"{spec / 'values.csv'}: no value of row {row['name']}")
    found = {}
    for value in values:
        corner, swept, sample = parse_where(value.where)
        index = sweep.point_of(swept)
        if index is None or corner not in corners:
            raise ReportError(f"{spec / 'values.csv'}: {value.where!r} was not swept")
        if value.unit != row.get("unit", value.unit):
            raise ReportError(f"{spec / 'values.csv'}: {value.where!r} in {value.unit}, not {row['unit']}")
        if (corner, index, sample) in found:
            raise ReportError(f"{spec / 'values.csv'}: {value.where!r} has more than one value")
        found[(corner, index, sample)] = value

    for corner in corners:
        drawn = {sample for (place, _, sample) in found if place == corner}
        if len(drawn) != samples:
            raise ReportError(f"{spec / 'values.csv'}: {len(drawn)} samples at {corner}, not {samples}")
        for index in range(len(sweep.points)):
            for sample in sorted(drawn):
                if (corner, index, sample) not in found:
                    raise ReportError(f"{spec / 'values.csv'}: missing point {corner} {sweep.labels[index]} "
                                      f"sample {sample}")

    runs = []
    for (corner, index, sample), value in found.items():
        folder = spec / BENCH / re.sub(r"[^\w.+-]", "_", value.where)
        if not folder.is_dir():
            raise ReportError(f"{folder}: missing, the run of {value.where!r}")
        parameters = run_parameters(folder)
        for name, swept in zip(sweep.names, sweep.points[index]):
            if not same(run_value(folder, parameters, name), swept):
                raise ReportError(f"{folder}/run.sp: {name} is {parameters[name]}, not the {swept:g} of its where")
        strobe, delay, edge, vdd = (run_value(folder, parameters, name) for name in (STROBE, DELAY, EDGE, "vdd"))
        runs.append(Run(corner, sample, sweep.labels[index], strobe, delay, edge, opening(folder), value.value,
                        row["max"], logged_figure(folder, COMMON_MODE), vdd))
    return runs


# WINDOW

@dataclass
class Window:
    corner: str
    latest_met: Run = None
    earliest_miss: Run = None


def corner_window(corner, runs):
    """The latest completion met before the earliest miss; a miss ends the window even where a later point meets."""
    missed = [run for run in runs if not run.met]
    window = Window(corner, earliest_miss=min(missed, key=lambda run: run.to_opening, default=None))
    before = [run for run in runs if run.met and (window.earliest_miss is None
                                                  or run.to_opening < window.earliest_miss.to_opening)]
    window.latest_met = max(before, key=lambda run: run.to_opening, default=None)
    return window


def windows(runs, corners):
    return [corner_window(corner, [run for run in runs if run.corner == corner]) for corner in corners]


def condition(found):
    """The window of the corner whose latest met completion is earliest, or None if a corner has none."""
    if any(window.latest_met is None for window in found):
        return None
    return min(found, key=lambda window: window.latest_met.to_opening)


# TABLE

def us(seconds):
    return f"{seconds * 1e6:.3f}"


def relative(run):
    side = "before" if run.to_opening < 0 else "after"
    return f"{abs(run.to_opening) * 1e6:.3f} us {side} the reset opens"


def place(run):
    return f"{run.corner} sample {run.sample}, {run.point}"


def condition_text(found, limit, unit):
    chosen = condition(found)
    if chosen is None:
        lacking = ", ".join(window.corner for window in found if window.latest_met is None)
        return [f"No swept completion meets at most {limit:g} {unit} at {lacking} before its earliest miss, "
                "so the sweep gives no condition."]
    text = [f"Every sample at every corner swept meets at most {limit:g} {unit} for a step completed "
            f"{relative(chosen.latest_met)} or earlier (latest met at {place(chosen.latest_met)})."]
    misses = [window.earliest_miss for window in found if window.earliest_miss is not None]
    if misses:
        first = min(misses, key=lambda run: run.to_opening)
        detail = f"{first.residual_mv:.4g} {unit}" if first.live else f"outputs collapsed to {first.common_mode:.3g} V"
        text.append(f"The earliest miss completes {relative(first)} ({place(first)}, {detail}).")
    else:
        text.append("No point missed, so the window's edge lies beyond the latest point swept.")
    return text


def table_text(runs, found, corners, folders, limit, unit):
    def cell(run):
        return us(run.to_opening) if run else "none"

    text = ["# Residual against the jammer's arrival", "",
            f"Generated by scripts/arrival.py from the signoff sim runs in {', '.join(map(str, folders))}; "
            "not to be edited.",
            "Completion is CW-on plus the step's delay and edge time. The opening is the reset's release after "
            f"CW-on that the same run printed ({OPENING}). A negative completion to opening lies before the reset "
            f"opens. Status judges the residual against at most {limit:g} {unit}, and a run whose output common "
            f"mode ({COMMON_MODE}) lies more than {COMMON_MODE_BAND:g} V from vdd/2 is missed, because its outputs "
            "have collapsed together.", ""]
    text += condition_text(found, limit, unit) + [""]
    text += ["| Corner | Latest met before the earliest miss, completion to opening (us) | "
             "Earliest miss, completion to opening (us) |", "|---|---|---|"]
    text += [f"| {window.corner} | {cell(window.latest_met)} | {cell(window.earliest_miss)} |" for window in found]
    text += ["", "| Corner | Sample | Point | Step delay (us) | Edge time (us) | Completion after CW-on (us) "
             f"| Opening after CW-on (us) | Completion to opening (us) | residual_in_mv ({unit}) | {COMMON_MODE} "
             "| Status |", "|---" * 11 + "|"]
    for run in sorted(runs, key=lambda run: (corners.index(run.corner), run.to_opening, run.sample)):
        text.append(f"| {run.corner} | {run.sample} | {run.point} | {us(run.delay)} | {us(run.edge)} "
                    f"| {us(run.completion - run.strobe)} | {us(run.opening - run.strobe)} | {us(run.to_opening)} "
                    f"| {run.residual_mv:.4g} | {run.common_mode:.4f} | {run.status} |")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="Markdown table to write")
    parser.add_argument("--corners", required=True, help="the corners swept, with commas between them")
    parser.add_argument("--samples", required=True, type=int, help="mismatch samples at each corner and point")
    parser.add_argument("--sweep", action="append", nargs="+", required=True, metavar="FOLDER NAME=VALUES",
                        help="a signoff sim --out folder and the --at values that it swept")
    parser.add_argument("--config", default="signoff/rishold.toml")
    parser.add_argument("--row", default="residual")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners or len(set(corners)) != len(corners):
            raise ReportError(f"corners {args.corners!r}: give each once")
        if args.samples < 2:
            raise ReportError(f"{args.samples} samples: signoff sim sweeps 2 or more")
        row = residual_row(tables.load_config(args.config), args.row)
        sweeps = [Sweep.parse(words) for words in args.sweep]
        runs = [run for sweep in sweeps for run in read_sweep(sweep, row, corners, args.samples)]
    except ReportError as error:
        sys.exit(f"arrival: {error}")
    found = windows(runs, corners)
    unit = row.get("unit", "")
    Path(args.table).write_text(table_text(runs, found, corners, [sweep.folder for sweep in sweeps], row["max"], unit))
    for line in condition_text(found, row["max"], unit):
        print(line)
    print(f"table in {args.table}")
    if condition(found) is None:
        sys.exit("arrival: the sweep gives no condition")


if __name__ == "__main__":
    main()
