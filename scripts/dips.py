#!/usr/bin/env python3
"""Whether the released channel recovers by itself from a supply dip, over the dip's depth and length."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_tables as tables  # noqa: E402
from arrival import run_parameters, run_value, same, spice_number  # noqa: E402
from montecarlo import logged_figure  # noqa: E402
from signoff_tables import ReportError  # noqa: E402

MAIN = Path("signoff/rishold.toml")
LEVEL, LENGTH, DIP_START, AFTER, EDGE = "dip_level", "dip_length", "t_dip", "t_after", "dip_edge"
RELEASE = "release2_us"         # the CW-on reset's opening, which must come before the dip
ERROR, SWING, KICK = "cm_error_dip_mv", "swing_dip_mv", "kick_late_v"
# The recovery is held to the limits of the start-up rows: the output common mode from vcm as the
# startup row holds it, and kick as the kick_off row holds it.
ERROR_ROW, KICK_ROW = "startup", "kick_off"


@dataclass
class Run:
    corner: str
    level: float
    length: float
    error_mv: float
    swing_mv: float
    kick_v: float
    after: float    # the run's time from the supply's return to its end
    edge: float     # the supply's fall and rise times

    def recovered(self, error_limit_mv, kick_limit_v):
        return abs(self.error_mv) <= error_limit_mv and self.kick_v <= kick_limit_v


def row_max(config, name, unit):
    rows = [row for row in config.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0] or rows[0].get("unit") != unit:
        raise ReportError(f"the configuration has no single row {name} with a max in {unit}")
    return float(rows[0]["max"])


def corner_of(folder, corners):
    name = folder.name.split(f"_{LEVEL}_")[0].split(f"_{LENGTH}_")[0]
    if name not in corners:
        raise ReportError(f"{folder}: corner {name!r} was not swept")
    return name


def read_run(folder, corners):
    parameters = run_parameters(folder)
    level, length, start, after, edge = (run_value(folder, parameters, name)
                                         for name in (LEVEL, LENGTH, DIP_START, AFTER, EDGE))
    release = logged_figure(folder, RELEASE) * 1e-6
    if not release < start:
        raise ReportError(f"{folder}: the CW-on reset opened at {release * 1e6:.4g} us, not before the dip at "
                          f"{start * 1e6:.4g} us")
    figures = [logged_figure(folder, name) for name in (ERROR, SWING, KICK)]
    if not all(math.isfinite(value) for value in figures):
        raise ReportError(f"{folder}: a figure is not finite")
    return Run(corner_of(folder, corners), level, length, *figures, after, edge)


def read_runs(runs, corners, levels, lengths):
    """One Run for every corner, level and length, and no other."""
    folders = sorted(path for path in Path(runs).iterdir() if path.is_dir()) if Path(runs).is_dir() else []
    if not folders:
        raise ReportError(f"{runs}: no run folders")
    found = {}
    for folder in folders:
        run = read_run(folder, corners)
        level = next((value for value in levels if same(value, run.level)), None)
        length = next((value for value in lengths if same(value, run.length)), None)
        if level is None or length is None:
            raise ReportError(f"{folder}: dip to {run.level:g} V for {run.length:g} s was not swept")
        key = (run.corner, level, length)
        if key in found:
            raise ReportError(f"{folder}: a second run of {run.corner}, {level:g} V, {length:g} s")
        found[key] = run
    if len({(run.after, run.edge) for run in found.values()}) > 1:
        raise ReportError(f"{runs}: the runs differ in their edges or in their end after the supply's return")
    missing = [f"{corner} {level:g} V {length:g} s" for corner in corners for level in levels for length in lengths
               if (corner, level, length) not in found]
    if missing:
        raise ReportError(f"{runs}: no run of {', '.join(missing)}")
    return found


def limits(found, corners, levels, lengths, error_limit_mv, kick_limit_v):
    """For each corner and length, the highest level that was not recovered from, or None; and
    whether every lower level also failed to recover."""
    bounds = {}
    for corner in corners:
        for length in lengths:
            failed = [level for level in levels
                      if not found[(corner, level, length)].recovered(error_limit_mv, kick_limit_v)]
            highest = max(failed) if failed else None
            below = [level for level in levels if highest is not None and level <= highest]
            bounds[(corner, length)] = (highest, highest is not None and sorted(failed) == sorted(below))
    return bounds


def micro(seconds):
    return f"{seconds * 1e6:g} us"


def table(found, corners, levels, lengths, error_limit_mv, kick_limit_v):
    bounds = limits(found, corners, levels, lengths, error_limit_mv, kick_limit_v)
    first = next(iter(found.values()))
    after, edge = micro(first.after), micro(first.edge)
    lines = ["# Supply dips while released",
             "",
             "Generated by scripts/dips.py from the dip bench's signoff sim runs; not to be edited.",
             f"Each run: the CW-on reset has opened, the supply falls to the level in {edge}, stays for the length and comes "
             f"back in {edge}, "
             f"rst_n stays high, and the run ends {after} after the supply is back. A cell gives the output common mode "
             f"from vcm over the run's last microsecond, the common-mode swing over its last 5 us and kick's highest level "
             f"there. Recovered means within {error_limit_mv:g} mV (the {ERROR_ROW} row's limit) with kick at most "
             f"{kick_limit_v:g} V (the {KICK_ROW} row's); rst_n means not recovered by the run's end, so that rst_n "
             f"must be pulsed.",
             ""]
    for corner in corners:
        lines += [f"## {corner}", "", "| Level (V) | " + " | ".join(micro(length) for length in lengths) + " |",
                  "|---|" + "---|" * len(lengths)]
        for level in levels:
            cells = []
            for length in lengths:
                run = found[(corner, level, length)]
                verdict = "recovered" if run.recovered(error_limit_mv, kick_limit_v) else "rst_n"
                cells.append(f"{verdict}: {run.error_mv:.3g} mV, swing {run.swing_mv:.3g} mV, kick {run.kick_v:.2g} V")
            lines.append(f"| {level:g} | " + " | ".join(cells) + " |")
        lines.append("")
        for length in lengths:
            highest, monotonic = bounds[(corner, length)]
            if highest is None:
                lines.append(f"- {micro(length)}: recovered at every level swept")
            else:
                order = "and at every lower level" if monotonic else "but recovered at some lower level"
                lines.append(f"- {micro(length)}: not recovered at {highest:g} V {order}")
        lines.append("")
    return "\n".join(lines)


def parse_list(text, what):
    try:
        values = [spice_number(word) for word in text.split(",")]
    except ReportError as error:
        raise ReportError(f"{what}: {error}") from None
    if len(set(values)) != len(values):
        raise ReportError(f"{what}: a value is given twice")
    return sorted(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("--runs", required=True, type=Path, help="signoff sim's spec/dip folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--levels", required=True)
    parser.add_argument("--lengths", required=True)
    parser.add_argument("--config", type=Path, default=MAIN)
    args = parser.parse_args(argv)
    try:
        corners = args.corners.split(",")
        levels, lengths = parse_list(args.levels, "levels"), parse_list(args.lengths, "lengths")
        config = tables.load_config(args.config)
        error_limit, kick_limit = row_max(config, ERROR_ROW, "mV"), row_max(config, KICK_ROW, "V")
        found = read_runs(args.runs, corners, levels, lengths)
        text = table(found, corners, levels, lengths, error_limit, kick_limit)
    except ReportError as error:
        sys.exit(f"dips: {error}")
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
