#!/usr/bin/env python3
"""Mismatch statistics of the sampled rows of a signoff sim run, per row and corner."""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_tables as tables  # noqa: E402
from signoff_tables import ReportError  # noqa: E402

SAMPLE = re.compile(r"(?P<corner>.+) sample (?P<sample>\d+)")
STATISTIC = re.compile(r"(?P<corner>.+), (?P<statistic>\S+) of (?P<count>\d+) samples")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# signoff's statistics of a row, from the mean and sigma of its samples
STATISTICS = {
    "mean": lambda mean, sigma: [mean],
    "sigma": lambda mean, sigma: [sigma],
    "sigma/mean": lambda mean, sigma: [sigma / abs(mean) if mean else math.inf],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}


@dataclass
class Summary:
    row: str
    corner: str
    samples: dict
    unit: str
    limit: str
    status: str
    worst: int = None
    reason: str = ""

    @property
    def mean(self):
        return statistics.fmean(self.samples.values())

    @property
    def sigma(self):
        return statistics.stdev(self.samples.values())

    @property
    def bound(self):
        return abs(self.mean) + 3 * self.sigma


# SAMPLES

def listed_samples(values):
    """{corner: {sample: value}} of a row whose values.csv lists every sample."""
    found = {}
    for value in values:
        match = SAMPLE.fullmatch(value.where)
        if not match:
            raise ReportError(f"row {value.row}: where {value.where!r} names no sample")
        corner = found.setdefault(match["corner"], {})
        sample = int(match["sample"])
        if sample in corner:
            raise ReportError(f"row {value.row}: sample {sample} at {match['corner']} has more than one value")
        corner[sample] = value.value
    return found


def logged_figure(folder, quantity):
    """The one value that a run printed as 'quantity = number' in its simulation and script logs.
    Lines are read as signoff reads them: meas may add 'at= ...', and a real .ac value a zero
    imaginary part."""
    pattern = re.compile(rf"^\s*(?:(?:const|[a-z]+\d+)\.)?{re.escape(quantity)}\s*=\s*(\S*)(.*)$", re.I | re.M)
    texts = [path.read_text() for path in (folder / "run.log", folder / "post.log") if path.is_file()]
    if not texts:
        raise ReportError(f"{folder}: no run.log or post.log")
    words = {word for text in texts for word, rest in pattern.findall(text) if rest.strip() != "bytes."}
    matches = [re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", word) for word in words]
    numbers = {float(match[1]) for match in matches if match}
    if None in matches or len(numbers) != 1:
        raise ReportError(f"{folder}: {quantity} printed as {sorted(words) or 'nothing'}, not one number")
    return numbers.pop()


def logged_samples(spec, row, values):
    """{corner: {sample: value}} of a row whose values.csv holds only its statistic, taken from the
    sample runs' logs and checked against that statistic."""
    bench, _, quantity = row["figure"].rpartition(".")
    groups = {}
    for value in values:
        match = STATISTIC.fullmatch(value.where)
        if not match or match["statistic"] not in STATISTICS:
            raise ReportError(f"row {value.row}: where {value.where!r} names no statistic of samples")
        groups.setdefault((match["corner"], match["statistic"], int(match["count"])), []).append(value.value)
    found = {}
    for (corner, statistic, count), stated in groups.items():
        prefix = re.sub(r"[^\w.+-]", "_", corner) + "_sample_"
        folders = [folder for folder in (spec / bench).glob(prefix + "*") if folder.name[len(prefix):].isdigit()]
        if len(folders) != count:
            raise ReportError(f"row {row['name']}: {len(folders)} sample runs at {corner} under {spec / bench}, not {count}")
        samples = {int(folder.name[len(prefix):]): logged_figure(folder, quantity) for folder in folders}
        values = list(samples.values())
        expected = STATISTICS[statistic](statistics.fmean(values), statistics.stdev(values))
        if len(expected) != len(stated) or not all(
                math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12) for a, b in zip(sorted(expected), sorted(stated))):
            raise ReportError(f"row {row['name']}: the sample logs at {corner} give a {statistic} of {expected}, "
                              f"values.csv {stated}")
        found[corner] = samples
    return found


# SUMMARY

def summarise(spec, rows, values, lines, faults):
    """A Summary for each sampled row and corner; a row that signoff did not measure gets one
    with no samples, and the fault that signoff printed. Values and lines of other rows are passed over."""
    values = [value for value in values if value.row in {row["name"] for row in rows}]
    lines = [line for line in lines if line.label in {tables.row_label(row) for row in rows}]
    judged = {result.row: result for result in tables.results(values, lines, rows)}
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    found = []
    for row in rows:
        result = judged.get(row["name"])
        if result is None or result.value is None:
            reason = faults.get(row["name"], "no fault printed") if result else "no line in table.md"
            found.append(Summary(row["name"], "", {}, row.get("unit", ""), tables.limit_text(row), "failed", reason=reason))
            continue
        taken = by_row[row["name"]]
        if row.get("statistic", "worst") == "worst":
            corners = listed_samples(taken)
        else:
            corners = logged_samples(spec, row, taken)
        for corner, samples in corners.items():
            if len(samples) < 2:
                raise ReportError(f"row {row['name']}: one sample at {corner}")
            summary = Summary(row["name"], corner, samples, result.unit, result.limit, result.status)
            summary.worst = min(samples, key=lambda sample: tables.margin(samples[sample], row))
            found.append(summary)
    return found


def summary_text(summaries, spec, left_out):
    text = ["# Mismatch summary", "",
            f"Generated by scripts/montecarlo.py from the signoff sim run in {spec}; not to be edited.",
            "Sigma is the sample standard deviation (n - 1). Worst is the sample with the least margin to the row's "
            "limits, given by signoff's sample number. Status is signoff's, for the row over all its corners.", "",
            "| Row | Corner | Samples | Mean | Sigma | abs(mean) + 3 sigma | Worst | Worst sample | Unit | Limit | Status |",
            "|---" * 11 + "|"]
    for one in summaries:
        if not one.samples:
            reason = one.reason.replace("|", "\\|")
            text.append(f"| {one.row} | | 0 | | | | | | {one.unit} | {one.limit} | failed: {reason} |")
            continue
        text.append(f"| {one.row} | {one.corner} | {len(one.samples)} | {one.mean:.4g} | {one.sigma:.4g} | {one.bound:.4g} "
                    f"| {one.samples[one.worst]:.4g} | {one.worst} | {one.unit} | {one.limit} | {one.status} |")
    if left_out:
        text += ["", f"Rows of these benches without samples, left out: {', '.join(left_out)}."]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration that signoff sim ran")
    parser.add_argument("out", help="the run's --out folder")
    parser.add_argument("benches", nargs="+", help="the benches that it ran")
    parser.add_argument("--log", required=True, help="signoff sim's output, for the faults of rows it did not measure")
    args = parser.parse_args()
    out, spec = Path(args.out), Path(args.out) / "spec"
    try:
        config = tables.load_config(args.config)
        chosen = [row for row in config.get("spec", []) if tables.bench_of(row) in args.benches]
        rows = [row for row in chosen if row.get("samples")]
        if not rows:
            raise ReportError(f"{args.config} has no row with samples for {', '.join(args.benches)}")
        values = tables.read_values(spec / "values.csv")
        lines = tables.read_table(spec / "table.md")
        try:
            faults = tables.printed_faults(Path(args.log).read_text())
        except OSError as error:
            raise ReportError(f"{args.log}: {error.strerror}") from None
        summaries = summarise(spec, rows, values, lines, faults)
    except ReportError as error:
        sys.exit(f"montecarlo: {error}")
    (out / "summary.md").write_text(summary_text(summaries, spec, [row["name"] for row in chosen if row not in rows]))
    for one in summaries:
        if one.samples:
            print(f"{one.row} {one.corner}: {len(one.samples)} samples, mean {one.mean:.4g}, sigma {one.sigma:.4g}, "
                  f"abs(mean) + 3 sigma {one.bound:.4g}, worst {one.samples[one.worst]:.4g} {one.unit} (sample {one.worst})")
        else:
            print(f"{one.row}: failed, {one.reason}")
    print(f"summary in {out / 'summary.md'}")
    if any(not one.samples for one in summaries):
        sys.exit(1)


if __name__ == "__main__":
    main()
