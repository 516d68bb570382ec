#!/usr/bin/env python3
"""Long records on the model, from the parameters that a model bench run left in model.json."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import rishold_model as model  # noqa: E402

RESET_CYCLES = list(range(3, 128))
STEPS_MV = (-300, -200, -100, -50, 50, 100, 200, 300)


def load(folder):
    path = Path(folder) / "model.json"
    if not path.exists():
        raise SystemExit(f"model_records: {path} is missing; run the model bench first")
    data = json.loads(path.read_text())
    return (model.Loop(**data["loop"]), model.Sample(**data["sample"]),
            data["close_delay"], data["open_delay"])


def window(cycles, close_delay, open_delay):
    return model.reset_window(bench.STROBE, cycles, bench.PERIOD, bench.FIRST_EDGE, close_delay,
                              open_delay)


def residual_mv(loop, sample, step, cycles, close_delay, open_delay):
    return 1e3 * model.residual_in(loop, sample, step, bench.STROBE, bench.STEP_EDGE,
                                   window(cycles, close_delay, open_delay), bench.INSTANT)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="model bench run folders, each with model.json")
    parser.add_argument("--plot", help="PNG of the residual against reset length")
    parser.add_argument("--eye", help="PNG of the FM0 half-bit samples of the first run")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for folder in args.runs:
        loop, sample, close_delay, open_delay = load(folder)
        name = Path(folder).name

        # RESIDUAL AGAINST RESET LENGTH
        residuals = [residual_mv(loop, sample, bench.STEP, cycles, close_delay, open_delay)
                     for cycles in RESET_CYCLES]
        shortest = next((cycles for cycles, value in zip(RESET_CYCLES, residuals)
                         if all(later <= 1.0 for later in residuals[RESET_CYCLES.index(cycles):])), None)
        print(f"{name}: residual at reset_cycles " + ", ".join(
            f"{cycles} {value:.3g} mV" for cycles, value in zip(RESET_CYCLES, residuals)
            if cycles in (3, 5, 7, 11, 15, 23, 31, 63, 127)))
        print(f"{name}: shortest reset_cycles from which every longer one meets 1 mV: {shortest}")
        axes.semilogy([(cycles + 1) * bench.PERIOD * 1e6 for cycles in RESET_CYCLES],
                      np.maximum(residuals, 1e-4), label=name)

        # STEPS OF EACH SIGN AND SIZE
        for cycles in (63, 7):
            values = [residual_mv(loop, sample, step_mv * 1e-3, cycles, close_delay, open_delay)
                      for step_mv in STEPS_MV]
            print(f"{name}: reset_cycles {cycles}, residual by step: " + ", ".join(
                f"{step_mv:+d} mV {value:.3g} mV" for step_mv, value in zip(STEPS_MV, values)))

    if args.eye:
        loop, sample, close_delay, open_delay = load(args.runs[0])
        centres, levels, seen, early, late = bench.eye_samples(
            loop, sample, window(bench.RESET_CYCLES[0], close_delay, open_delay))
        eye, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
        for level, colour in ((1, "C0"), (-1, "C3")):
            chosen = levels == level
            ax.plot((centres[chosen] - bench.STROBE) * 1e6, seen[chosen] * 1e3, "o", ms=3,
                    color=colour, label=f"half-bits at {level:+d}")
        ax.axvspan(bench.EYE_FROM * 1e6, (bench.EYE_FROM + bench.EYE_SPAN) * 1e6, alpha=0.15,
                   label="eye 20 us after CW-on")
        ax.set(xlabel="time after CW-on (us)", ylabel="input-referred at centre (mV)",
               title=f"Model: 40 kbps FM0, {bench.eye_pct(loop, sample, window(63, close_delay, open_delay)):.1f}% of the settled eye")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
        eye.tight_layout()
        eye.savefig(args.eye)
        print(f"wrote {args.eye}")

    if args.plot:
        axes.axhline(1.0, color="k", lw=0.8, ls="--")
        axes.set(xlabel="reset length (us)", ylabel="residual, input-referred (mV)",
                 title="Model: 300 mV step, 15 us after CW-on")
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(args.plot)
        print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
