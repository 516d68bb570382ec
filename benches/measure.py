#!/usr/bin/env python3
"""Figures of the Rishold benches, computed from the vectors that each deck writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fm0  # noqa: E402

CHANNEL_GAIN = 10.0


class MeasureError(ValueError):
    pass


# READING

def plain_name(name):
    """v(outp) and outp name the same column."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path, names):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns in every row")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {plain_name(name): data[:, k] for k, name in enumerate(header)}
    missing = [name for name in names if plain_name(name) not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def value_at(time, values, instant):
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, values))


def window_mean(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


# FIGURES

def residual_in_mv(time, vdiff, instant):
    """Magnitude of the differential output at the instant, referred to the input."""
    return abs(value_at(time, vdiff, instant)) / CHANNEL_GAIN * 1e3


def output_offset_mv(time, vdiff, instant):
    """Signed differential output at the instant."""
    return value_at(time, vdiff, instant) * 1e3


def dc_error_mv(time, outputs, pads, start, stop):
    """Worst side's magnitude of output minus pad, averaged over the window."""
    if len(outputs) != len(pads) or not outputs:
        raise MeasureError("dc error: need one pad for each output")
    errors = [abs(window_mean(time, np.asarray(out) - np.asarray(pad), start, stop))
              for out, pad in zip(outputs, pads)]
    return max(errors) * 1e3


def dc_error_at_level_mv(time, outputs, pads, windows, level):
    """Worst over the windows of the error on the side whose output lies nearest the level."""
    if len(outputs) != len(pads) or not outputs:
        raise MeasureError("dc error: need one pad for each output")
    if not windows:
        raise MeasureError("dc error: no window")
    worst = 0.0
    for start, stop in windows:
        means = [window_mean(time, out, start, stop) for out in outputs]
        side = int(np.argmin([abs(mean - level) for mean in means]))
        error = abs(window_mean(time, np.asarray(outputs[side]) - np.asarray(pads[side]), start, stop))
        worst = max(worst, error)
    return worst * 1e3


def cm_error_mv(time, outp, outn, reference, start, stop):
    """Magnitude of the output common mode less its reference, averaged over the window."""
    common = (np.asarray(outp) + np.asarray(outn)) / 2 - np.asarray(reference)
    return abs(window_mean(time, common, start, stop)) * 1e3


def supply_current_ma(time, source_current, start, stop):
    """Mean current drawn from a supply source (ngspice gives it negative)."""
    drawn = -window_mean(time, source_current, start, stop)
    if drawn <= 0:
        raise MeasureError(f"supply delivers no current ({drawn:g} A)")
    return drawn * 1e3


def bit_errors(time, vdiff, start, half_bit, levels, judge_from):
    """Half-bits whose sign at their centre differs from the sent level, from judge_from on."""
    levels = np.asarray(levels)
    if levels.size == 0 or not np.all(np.isin(levels, (-1, 1))):
        raise MeasureError("bit errors: levels must be +1 or -1")
    centres = start + (np.arange(levels.size) + 0.5) * half_bit
    judged = centres >= judge_from
    if np.count_nonzero(judged) < 8:
        raise MeasureError("bit errors: fewer than 8 half-bits to judge")
    if centres[judged][-1] > time[-1]:
        raise MeasureError("bit errors: the run ends before the last half-bit")
    sampled = np.sign(np.interp(centres[judged], time, vdiff))
    return int(np.count_nonzero(sampled != levels[judged]))


def band_corners(freq, gain):
    """Lower and upper -3 dB frequencies about the peak of |gain|."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("corners: the sweep does not cross -3 dB on both sides")

    def crossing(first, second):
        lf, hf = np.log(freq[first]), np.log(freq[second])
        lm, hm = np.log(magnitude[first]), np.log(magnitude[second])
        return float(np.exp(lf + (np.log(level) - lm) * (hf - lf) / (hm - lm)))

    low = below[-1]
    high = peak + above[0]
    return crossing(low, low + 1), crossing(high - 1, high), float(magnitude[peak])


def tian_loop(v_injected, i_injected, v_node, i_node):
    """Return ratio from Tian's two probe runs at one break point.

    The voltage run gives v_injected and i_injected on the load side of the probe, the current
    run v_node and i_node. A positive real result at low frequency is negative feedback.
    """
    d = v_injected + i_node + 2 * (i_node * v_injected - i_injected * v_node)
    return -d / (1 + d)


def common_mode_loop(closed):
    """Return ratio of a loop whose reference-to-output gain is closed = T/(1 + T)."""
    return closed / (1 - closed)


def unity_crossing(freq, loop, name, check_start=True):
    """Unity-gain frequency and phase margin, interpolated on log scales.

    The common-mode loop has a second, slower path through the summing nodes that turns its
    low-frequency gain over, so its start is not checked (check_start=False).
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise MeasureError(f"{name}: the loop gain does not cross unity in the sweep")
    start = np.degrees(np.angle(loop[0]))
    if check_start and abs(start) > 45:
        raise MeasureError(f"{name}: the loop gain starts at {start:.0f} degrees, not negative feedback")
    below = int(np.nonzero(magnitude > 1)[0][-1])
    above = below + 1
    share = np.log(magnitude[below]) / (np.log(magnitude[below]) - np.log(magnitude[above]))
    ugf = float(np.exp(np.log(freq[below]) + share * (np.log(freq[above]) - np.log(freq[below]))))
    phases = np.unwrap(np.angle([loop[below], loop[above]]))
    crossing = (phases[0] + share * (phases[1] - phases[0]) + np.pi) % (2 * np.pi) - np.pi
    margin = float(180 + np.degrees(crossing))
    if not 0 < margin < 180:
        raise MeasureError(f"{name}: the loop is not negative feedback at its crossing")
    return ugf, margin, float(20 * np.log10(magnitude[0]))


def harmonic_dbc(time, values, fundamental, start, periods, order=3):
    """Level of a harmonic against the fundamental over whole periods, in dBc."""
    stop = min(start + periods / fundamental, time[-1])
    if not (time[0] <= start and start + periods / fundamental <= time[-1] * (1 + 1e-9)):
        raise MeasureError("harmonic: the window lies outside the run")
    samples = 64 * periods * order
    grid = start + np.arange(samples) / samples * (stop - start)
    wave = np.interp(grid, time, values)
    wave = wave - wave.mean()
    spectrum = np.abs(np.fft.rfft(wave))
    first = spectrum[periods]
    if first <= 0:
        raise MeasureError("harmonic: no fundamental")
    return float(20 * np.log10(max(spectrum[order * periods], 1e-30) / first))


# BENCHES

# A dead or railed channel shows no differential output either, so a residual is only read from
# a channel whose output common mode is at its reference.
ALIVE_CM_V = 0.1


def alive_residual_in_mv(time, vdiff, cm_error, instant):
    """The residual at the instant, from a channel whose outputs sit at their common mode."""
    error = value_at(time, cm_error, instant)
    if abs(error) > ALIVE_CM_V:
        raise MeasureError(f"output common mode {error * 1e3:.0f} mV from vcm at {instant:g} s: "
                           f"the channel is not working")
    return residual_in_mv(time, vdiff, instant)


def step(folder):
    table = read_table(folder / "step.data", ["time", "vdiff", "cm_error"])
    stop = table["time"][-1]
    print(f"residual_in_mv = {alive_residual_in_mv(table['time'], table['vdiff'], table['cm_error'], stop):.6g}")


def offset(folder):
    table = read_table(folder / "offset.data", ["time", "vdiff", "cm_error"])
    stop = table["time"][-1]
    print(f"vout_os_mv = {output_offset_mv(table['time'], table['vdiff'], stop):.6g}")
    print(f"vocm_error_mv = {output_offset_mv(table['time'], table['cm_error'], stop):.6g}")


TESTMODE_COMMON = (15e-6, 16e-6)                  # both outputs at vdd/2
TESTMODE_LEVEL = ((17e-6, 18e-6), (19e-6, 20e-6))  # one output, then the other, at 0.9 V


def testmode(folder):
    names = ["time", "outp", "outn", "test_outp", "test_outn"]
    table = read_table(folder / "testmode.data", names)
    outputs, pads = [table["outp"], table["outn"]], [table["test_outp"], table["test_outn"]]
    error = dc_error_mv(table["time"], outputs, pads, *TESTMODE_COMMON)
    print(f"dc_error_mv = {error:.6g}")
    level_error = dc_error_at_level_mv(table["time"], outputs, pads, TESTMODE_LEVEL, 0.9)
    print(f"dc_error_09v_mv = {level_error:.6g}")
    for (start, stop), name in zip(TESTMODE_LEVEL, ("first", "second")):
        nearest = min(abs(window_mean(table["time"], out, start, stop) - 0.9) for out in outputs)
        print(f"level_{name}_off_mv = {nearest * 1e3:.4g}")


def final_cm_error_mv(table):
    """Common-mode error over the last microsecond of a run."""
    stop = table["time"][-1]
    return cm_error_mv(table["time"], table["outp"], table["outn"], table["vcm"], stop - 1e-6, stop)


def powerup(folder):
    table = read_table(folder / "powerup.data", ["time", "outp", "outn", "vcm", "idd"])
    stop = table["time"][-1]
    print(f"cm_error_mv = {final_cm_error_mv(table):.6g}")
    print(f"idd_ma = {supply_current_ma(table['time'], table['idd'], stop - 2e-6, stop):.6g}")


def deadstart(folder):
    table = read_table(folder / "deadstart.data", ["time", "outp", "outn", "vcm"])
    print(f"cm_error_dead_mv = {final_cm_error_mv(table):.6g}")


def rearm(folder):
    table = read_table(folder / "rearm.data", ["time", "outp", "outn", "vcm"])
    print(f"cm_error_rearm_mv = {final_cm_error_mv(table):.6g}")


def function(folder):
    table = read_table(folder / "function.data", ["time", "vdiff"])
    pattern = fm0.PATTERN_640K
    errors = bit_errors(table["time"], table["vdiff"], pattern.start, pattern.half_bit,
                        pattern.levels(), pattern.judge_from)
    print(f"bit_errors = {errors}")


def ac(folder):
    table = read_table(folder / "ac.data", ["frequency", "gain"])
    low, high, peak = band_corners(table["frequency"], table["gain"])
    print(f"lf_corner_khz = {low / 1e3:.6g}")
    print(f"hf_corner_mhz = {high / 1e6:.6g}")
    print(f"midband_gain_db = {20 * np.log10(peak):.4g}")


STABILITY_COLUMNS = ["frequency", "vi_re", "vi_im", "ii_re", "ii_im", "vn_re", "vn_im",
                     "in_re", "in_im", "cm_re", "cm_im"]


NEVER_ALLOWED = 5     # reset with the pads and cboost, which the sequencer never allows


def state_values(folder, state):
    table = read_table(folder / f"stability_{state}", STABILITY_COLUMNS)
    value = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("vi", "ii", "vn", "in", "cm")}
    return table["frequency"], value


def stability(folder):
    """States: 1 reset, 2 released, 3 reset with the test input, 4 released in test mode with
    the pads and cboost, 5 reset with the pads and cboost, which the sequencer never allows.
    State 5 shows the fault of R1 and is no negative-feedback loop at every corner, so where it
    has no margin (or no operating point, which the deck then records in stability_5.skipped)
    that is printed as a note and the allowed states' margins stand."""
    differential, common = {}, {}
    for state in range(1, NEVER_ALLOWED):
        frequency, value = state_values(folder, state)
        loop = tian_loop(value["vi"], value["ii"], value["vn"], value["in"])
        differential[state] = unity_crossing(frequency, loop, f"state {state}")
        common[state] = unity_crossing(frequency, common_mode_loop(value["cm"]),
                                       f"state {state} common mode", check_start=False)
    skipped = folder / f"stability_{NEVER_ALLOWED}.skipped"
    never_allowed, reason = None, ""
    if skipped.exists():
        reason = skipped.read_text().strip() or "the deck skipped it"
    else:
        frequency, value = state_values(folder, NEVER_ALLOWED)
        try:
            never_allowed = unity_crossing(frequency, tian_loop(value["vi"], value["ii"], value["vn"], value["in"]),
                                           f"state {NEVER_ALLOWED}")
        except MeasureError as error:
            reason = str(error)
    print(f"pm_reset_deg = {differential[1][1]:.5g}")
    print(f"pm_settled_deg = {differential[2][1]:.5g}")
    print(f"pm_test_deg = {min(differential[3][1], differential[4][1]):.5g}")
    print(f"pm_cm_deg = {min(margin for _, margin, _ in common.values()):.5g}")
    for label, state in (("reset", 1), ("settled", 2), ("test", 4)):
        print(f"ugf_{label}_mhz = {differential[state][0] / 1e6:.5g}")
    if never_allowed:
        print(f"pm_test_reset_deg = {never_allowed[1]:.5g}")
        print(f"ugf_test_reset_mhz = {never_allowed[0] / 1e6:.5g}")
    else:
        print(f"note: no margin of state {NEVER_ALLOWED} (reset with the pads, never allowed): {reason}")
    print(f"ugf_cm_settled_mhz = {common[2][0] / 1e6:.5g}")
    print(f"ugf_cm_test_mhz = {common[4][0] / 1e6:.5g}")
    print(f"gain_db = {differential[1][2]:.4g}")


def hd3(folder):
    table = read_table(folder / "hd3.data", ["time", "vdiff"])
    # the last three periods, from 16 us, a period after the tone starts
    periods = 3
    start = table["time"][-1] - periods / 100e3
    print(f"hd3_dbc = {harmonic_dbc(table['time'], table['vdiff'], 100e3, start, periods):.4g}")


BENCHES = {"step": step, "offset": offset, "testmode": testmode, "powerup": powerup, "deadstart": deadstart,
           "rearm": rearm, "function": function, "ac": ac, "hd3": hd3, "stability": stability}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        BENCHES[args.bench](Path(args.dir))
    except MeasureError as error:
        sys.exit(f"measure {args.bench}: {error}")


if __name__ == "__main__":
    main()
