#!/usr/bin/env python3
"""Plot the differential output of the step bench's runs, as left by signoff sim."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the step bench's run folders")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args()

    files = sorted(Path(args.runs).glob("*/step.data"))
    if not files:
        sys.exit(f"plot_step: no step.data under {args.runs}")
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for path in files:
        table = measure.read_table(path, ["time", "vdiff"])
        time_us = table["time"] * 1e6
        residual = measure.residual_in_mv(table["time"], table["vdiff"], table["time"][-1])
        label = f"{path.parent.name}: {residual:.3f} mV"
        full.plot(time_us, table["vdiff"], lw=0.8, label=label)
        zoom.plot(time_us, table["vdiff"] * 1e3, lw=0.8)
        print(f"{path.parent.name}: residual_in_mv = {residual:.4g}")
    full.set(xlabel="time (us)", ylabel="outp - outn (V)", title="300 mV step at CW-on (18 us)")
    full.legend(fontsize=7)
    zoom.set(xlabel="time (us)", ylabel="outp - outn (mV)", title="after release", xlim=(21, 33),
             ylim=(-20, 20))
    for axes in (full, zoom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
