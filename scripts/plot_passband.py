#!/usr/bin/env python3
"""Plot the pass band of the ac bench's runs, as left by signoff, with the model's beside it."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
import rishold_model as model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the ac bench's run folders")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--models", help="folder holding the model bench's run folders")
    args = parser.parse_args()

    files = sorted(Path(args.runs).glob("*/ac.data"))
    if not files:
        sys.exit(f"plot_passband: no ac.data under {args.runs}")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for index, path in enumerate(files):
        table = measure.read_table(path, ["frequency", "gain"])
        low, high, _ = measure.band_corners(table["frequency"], table["gain"])
        name = path.parent.name
        axes.semilogx(table["frequency"], 20 * np.log10(table["gain"]), color=f"C{index}", lw=1,
                      label=f"{name}: {low / 1e3:.2f} kHz, {high / 1e6:.2f} MHz")
        parameters = Path(args.models or "") / name / "model.json"
        if args.models and parameters.exists():
            loop = model.Loop(**json.loads(parameters.read_text())["loop"])
            axes.semilogx(table["frequency"], 20 * np.log10(np.abs(model.pass_band(table["frequency"], loop))),
                          color=f"C{index}", lw=0.8, ls="--")
        print(f"{name}: lf_corner_khz = {low / 1e3:.4g}, hf_corner_mhz = {high / 1e6:.4g}")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-10, 25), xlim=(100, 1e8),
             title="Pass band, extracted core (dashed: model)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
