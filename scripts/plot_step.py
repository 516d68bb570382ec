#!/usr/bin/env python3
"""Plot the differential output of the step bench's runs, as left by signoff sim."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import arrival  # noqa: E402
import measure  # noqa: E402
from signoff_tables import ReportError  # noqa: E402

STEP_MV = 300.0    # differential, as benches/step.sp drives the mixer output


def input_step_mv(strobe, delay, edge, end):
    start = strobe + delay
    return [0.0, start * 1e6, (start + edge) * 1e6, end * 1e6], [0.0, 0.0, STEP_MV, STEP_MV]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the step bench's run folders")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args()

    files = sorted(Path(args.runs).glob("*/step.data"))
    if not files:
        sys.exit(f"plot_step: no step.data under {args.runs}")
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(10, 3.4), dpi=100)
    step_axes = full.twinx()
    timings, openings = set(), []
    for path in files:
        try:
            timing = arrival.step_timing(path.parent)
            openings.append(arrival.opening(path.parent))
        except ReportError as error:
            sys.exit(f"plot_step: {error}")
        table = measure.read_table(path, ["time", "vdiff"])
        time_us = table["time"] * 1e6
        residual = measure.residual_in_mv(table["time"], table["vdiff"], table["time"][-1])
        label = f"{path.parent.name}: {residual:.3f} mV"
        full.plot(time_us, table["vdiff"], lw=0.8)
        zoom.plot(time_us, table["vdiff"] * 1e3, lw=0.8, label=label)
        print(f"{path.parent.name}: residual_in_mv = {residual:.4g}")
        if timing not in timings:
            timings.add(timing)
            step_axes.plot(*input_step_mv(*timing, table["time"][-1]), color="0.3", ls="--", lw=1.0)

    # STEP AND RESET
    # The output rails for about a microsecond while the reset clears the step, so the left panel
    # spans only the step's arrival to just past the reset's opening, with the input on its own axis.
    strobes = {strobe for strobe, _, _ in timings}
    start = min(strobe + delay for strobe, delay, _ in timings)
    first, last = min(strobes) * 1e6, max(openings) * 1e6
    full.set_xlim(min(start * 1e6, first) - 1.0, last + 1.0)
    low, high = full.get_ylim()
    step_axes.set_ylim(low / high * STEP_MV * 1.1, STEP_MV * 1.1)
    for instant, name in ((first, "CW-on"), (min(openings) * 1e6, "reset opens")):
        full.axvline(instant, color="0.5", ls=":", lw=0.8)
        full.annotate(name, (instant, 1.0), xycoords=("data", "axes fraction"), xytext=(2, -10),
                      textcoords="offset points", fontsize=7, color="0.3")
    full.set(xlabel="time (us)", ylabel="outp - outn (V)", title=f"300 mV step, CW-on at {first:g} us")
    step_axes.set_ylabel("inp - inn (mV), dashed")

    # AFTER RELEASE
    # The legend stands outside the axes, because a corner run's fifteen entries hid the step.
    zoom.set(xlabel="time (us)", ylabel="outp - outn (mV)", title="after release",
             xlim=(min(openings) * 1e6 - 1.0, time_us[-1]), ylim=(-20, 20))
    zoom.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0.0)
    for axes in (full, zoom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out, bbox_inches="tight")


if __name__ == "__main__":
    main()
