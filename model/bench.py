#!/usr/bin/env python3
"""signoff's model bench: block runs, the fit, the model's figures and the transistors' residual."""

import json
import math
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import decks  # noqa: E402
import fit  # noqa: E402
import fm0  # noqa: E402
import measure  # noqa: E402
import rishold_model as model  # noqa: E402

# STEP BENCH
# as benches/step.sp and benches/sequence.spice set them; tests/test_model.py reads them back
STROBE = 6e-6
STEP = 0.3
STEP_EDGE = 100e-9
PERIOD = 62.5e-9
FIRST_EDGE = 11.5e-9    # a rising edge of the sequencer's clock
INSTANT = 21e-6         # 15 us after CW-on, the step deck's last point
RESET_CYCLES = (63, 7)

# LOOP BLOCK
# as benches/model_loop.sp sets them
LOOP_STEP = 5e-6
LOOP_FIT_AFTER_OPEN = 1.4e-6

# EYE
EYE_RATE = 40e3
EYE_BITS = 64
EYE_SEED = 7
EYE_AMPLITUDE = 5e-3    # differential peak to peak at the input
EYE_FROM = 20e-6        # after CW-on
EYE_SPAN = 100e-6

SOURCE_RESISTANCE = 400.0   # both sides of the mixer's 200 ohm
NOISE_FREQUENCY = 100e3
AGREEMENT_FLOOR = 50e-6


def agreement(model_value, transistor_value):
    """|model - transistors| / max(0.2 |transistors|, 50 uV), on residual magnitudes."""
    if model_value < 0 or transistor_value < 0:
        raise ValueError("agreement compares magnitudes")
    return abs(model_value - transistor_value) / max(0.2 * transistor_value, AGREEMENT_FLOOR)


def clock_delay(instant):
    """Delay of a reset edge after the clock edge that made it."""
    return (instant - FIRST_EDGE) % PERIOD


def timing(folder, header, netlist):
    """Delays of reset's edges from the sequencer block, and a check of the window equation."""
    _, log = decks.run("model_timing.sp", folder, header, netlist)
    close, release = decks.printed(log, "close2"), decks.printed(log, "release2")
    delays = clock_delay(close), clock_delay(release)
    window = model.reset_window(STROBE, 7, PERIOD, FIRST_EDGE, *delays)
    if abs(window.close - close) > 0.2e-9 or abs(window.open - release) > 0.2e-9:
        raise fit.FitError(f"sequencer block: reset from {close:g} to {release:g} s, the window "
                           f"equation gives {window.close:g} to {window.open:g} s")
    return delays


def network(folder, header, netlist):
    _, log = decks.run("model_hp.sp", folder, header, netlist)
    return {name: decks.printed(log, name) for name in ("rf_ohm", "cin_f", "cf_f")}


def ota(folder, header, netlist):
    _, log = decks.run("model_ota.sp", folder, header, netlist)
    return {name: decks.printed(log, name) for name in ("gbw_hz", "ota_noise", "r_reset_ohm")}


def loop_block(folder, header, netlist, first):
    """Offset and injection of this sample, and the loop fitted to its step in reset."""
    run_folder, _ = decks.run("model_loop.sp", folder, header, netlist)
    table = measure.read_table(run_folder / "loop.data", ["time", "vdiff", "vsum", "reset"])
    time, vdiff, vsum = table["time"], table["vdiff"], table["vsum"]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    falls = fit.crossings(time, table["reset"], half, rising=False)
    rises = fit.crossings(time, table["reset"], half, rising=True)
    if falls.size != 2 or rises.size != 1:
        raise fit.FitError(f"loop block: reset fell {falls.size} and rose {rises.size} times")
    sample = fit.offset_and_injection(time, vdiff, falls[0], model.settled_time_constant(first))
    window = model.Window(close=rises[0], open=falls[1])
    fitted, rms = fit.fit_settling(first, time, vdiff, vsum, STEP, LOOP_STEP, STEP_EDGE, window,
                                   sample, LOOP_STEP - 50e-9, window.open + LOOP_FIT_AFTER_OPEN)
    return sample, fitted, rms


def transistors(folder, header, netlist, cycles):
    """The step bench's residual on this netlist at a reset length, in V."""
    run_folder, _ = decks.run("step.sp", folder, header, netlist, params={"reset_cycles": cycles},
                              tag=f"step_{cycles}")
    table = measure.read_table(run_folder / "step.data", ["time", "vdiff", "cm_error"])
    return measure.alive_residual_in_mv(table["time"], table["vdiff"], table["cm_error"],
                                        table["time"][-1]) * 1e-3


def eye_samples(loop, sample, window):
    """40 kbps FM0 from release, input-referred at the half-bit centres, and which half-bits
    form the eye 20 us after CW-on and which the settled eye."""
    pattern = fm0.Pattern(rate=EYE_RATE, bits=EYE_BITS, seed=EYE_SEED, start=window.open,
                          judge_from=STROBE + EYE_FROM, amplitude=EYE_AMPLITUDE)
    levels = pattern.levels()
    centres = pattern.start + (np.arange(levels.size) + 0.5) * pattern.half_bit
    tau = model.settled_time_constant(loop)
    if centres[-1] < pattern.start + 10 * tau:
        raise fit.FitError("eye: the pattern ends before the channel has settled")
    wanted = np.concatenate([[STROBE - 50e-9], centres])
    baseline, _ = model.simulate(loop, wanted, STEP, STROBE, STEP_EDGE, [window])
    baseline = (baseline[1:] + model.offset_term(sample)
                + model.injection_term(loop, sample, window, centres)) / model.CHANNEL_GAIN
    signal = model.highpass_levels(levels, pattern.half_bit, pattern.start, EYE_AMPLITUDE, tau,
                                   centres)
    early = (centres >= pattern.judge_from) & (centres < pattern.judge_from + EYE_SPAN)
    late = centres >= pattern.start + 10 * tau
    return centres, levels, signal + baseline, early, late


def eye_pct(loop, sample, window):
    """The eye 20 us after CW-on as a share of the settled eye."""
    _, levels, seen, early, late = eye_samples(loop, sample, window)
    return 100 * model.eye_height(seen[early], levels[early]) / model.eye_height(seen[late], levels[late])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    sampled = bool(os.environ.get("SIGNOFF_SEED"))

    # TRANSISTORS
    # Only the mismatch samples are held against the transistors, so the nominal run of each
    # corner, which serves the eye, leaves the step runs out. Every deck runs after the one before,
    # so that this bench takes one core like the others.
    printed = model_figures(folder, header, netlist, temperature)
    if sampled:
        worst = 0.0
        for cycles in RESET_CYCLES:
            measured = transistors(folder, header, netlist, cycles)
            ratio = agreement(printed[f"residual_model_{cycles}_mv"] * 1e-3, measured)
            printed[f"residual_transistors_{cycles}_mv"] = measured * 1e3
            printed[f"agreement_{cycles}"] = ratio
            worst = max(worst, ratio)
        printed["agreement"] = worst

    for name, value in printed.items():
        if not math.isfinite(value):
            raise fit.FitError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def model_figures(folder, header, netlist, temperature):
    """Block runs, the fit and the model's figures; the parameters go to model.json."""
    # BLOCKS
    close_delay, open_delay = timing(folder, header, netlist)
    passive = network(folder, header, netlist)
    amplifier = ota(folder, header, netlist)
    # The fit starts from the blocks' own figures, and the rest from 12 V/us, 1.7 V and 5 MHz,
    # near what it found at tt on the first OTA, because from far off it can stop in a false
    # minimum. Cx starts from each of fit.CX_STARTS, and the input resistance at its lower bound.
    first = model.Loop(cin=passive["cin_f"], cf=passive["cf_f"], cx=5e-12, rf=passive["rf_ohm"],
                       r_reset=amplifier["r_reset_ohm"], gbw=amplifier["gbw_hz"], slew=12e6,
                       swing=1.7, output_pole=5e6)
    sample, loop, rms = loop_block(folder, header, netlist, first)

    # MODEL
    low, high = model.band_edges(loop)
    window = model.reset_window(STROBE, RESET_CYCLES[0], PERIOD, FIRST_EDGE, close_delay, open_delay)
    printed = {
        "rf_mohm": loop.rf / 1e6, "cin_pf": loop.cin * 1e12, "cf_pf": loop.cf * 1e12,
        "gbw_ac_mhz": amplifier["gbw_hz"] / 1e6, "r_reset_dc_kohm": amplifier["r_reset_ohm"] / 1e3,
        "gbw_mhz": loop.gbw / 1e6, "r_reset_kohm": loop.r_reset / 1e3, "cx_pf": loop.cx * 1e12,
        "slew_v_per_us": loop.slew / 1e6, "swing_v": loop.swing,
        "output_pole_mhz": loop.output_pole / 1e6, "r_in_ohm": loop.r_in, "fit_rms_mv": rms * 1e3,
        "offset_mv": sample.offset * 1e3, "injection_mv": sample.injection * 1e3,
        "close_delay_ns": close_delay * 1e9, "open_delay_ns": open_delay * 1e9,
        "lf_corner_khz": model.lf_corner(loop) / 1e3, "band_low_khz": low / 1e3,
        "hf_corner_mhz": high / 1e6,
        "noise_nv": model.input_noise(NOISE_FREQUENCY, loop, amplifier["ota_noise"],
                                      SOURCE_RESISTANCE, temperature) * 1e9,
        "eye_pct": eye_pct(loop, sample, window),
    }
    for cycles in RESET_CYCLES:
        window = model.reset_window(STROBE, cycles, PERIOD, FIRST_EDGE, close_delay, open_delay)
        printed[f"residual_model_{cycles}_mv"] = 1e3 * model.residual_in(
            loop, sample, STEP, STROBE, STEP_EDGE, window, INSTANT)

    (folder / "model.json").write_text(json.dumps(
        {"loop": asdict(loop), "sample": asdict(sample), "close_delay": close_delay,
         "open_delay": open_delay, "ota_noise": amplifier["ota_noise"],
         "temperature": temperature}, indent=1) + "\n")
    return printed


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, fit.FitError, measure.MeasureError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
