"""Behavioural model of the Rishold channel, in differential voltages with per-side capacitors."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHANNEL_GAIN = 10.0     # the benches refer the output to the input by the nominal gain


@dataclass(frozen=True)
class Loop:
    cin: float          # F, each side
    cf: float           # F
    cx: float           # F, summing node to ground
    rf: float           # ohm
    r_reset: float      # ohm, reset resistor and gate
    gbw: float          # Hz, differential output over differential input
    slew: float         # V/s, differential output
    swing: float        # V, differential output either way
    output_pole: float  # Hz
    r_in: float = 0.0   # ohm, each side: the source and the input gate in series with Cin


@dataclass(frozen=True)
class Sample:
    offset: float       # V, differential output held through reset and after it
    injection: float    # V, differential output step that the release leaves


@dataclass(frozen=True)
class Window:
    close: float        # s, reset line through vdd/2
    open: float


# SEQUENCER TIMING

def reset_window(strobe, reset_cycles, period, first_edge, close_delay, open_delay):
    """Reset interval that the sequencer makes from a strobe.

    The first clock edge after the strobe loads the synchroniser, the third loads reset, and
    reset_cycles + 1 periods later it falls:

        k = ceil((t_strobe - t_edge0) / T)
        t_close = t_edge0 + (k + 2) T + d_close
        t_open  = t_edge0 + (k + 3 + reset_cycles) T + d_open
    """
    if not 0 <= reset_cycles <= 127:
        raise ValueError(f"reset_cycles {reset_cycles} lies outside 0 to 127")
    k = math.ceil((strobe - first_edge) / period)
    return Window(close=first_edge + (k + 2) * period + close_delay,
                  open=first_edge + (k + 3 + reset_cycles) * period + open_delay)


# SETTLED CHANNEL

def feedback_factor(loop):
    """beta = Cf / (Cin + Cf + Cx)"""
    return loop.cf / (loop.cin + loop.cf + loop.cx)


def settled_time_constant(loop):
    """tau = Rf Cf"""
    return loop.rf * loop.cf


def lf_corner(loop):
    """f_L = 1 / (2 pi Rf Cf)"""
    return 1 / (2 * math.pi * settled_time_constant(loop))


def pass_band(freq, loop):
    """Differential gain of the settled channel.

        H(s) = -(Cin/Cf) * s tau / (1 + s tau) * 1 / (1 + s / (beta w_u) + s^2 / (beta w_u w_2))
               * 1 / (1 + s R_in Cin)

    with tau = Rf Cf, w_u = 2 pi GBW, w_2 the output pole and R_in the input's series resistance.
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    tau = settled_time_constant(loop)
    loop_bandwidth = feedback_factor(loop) * 2 * math.pi * loop.gbw
    pole = 2 * math.pi * loop.output_pole
    return (-(loop.cin / loop.cf) * s * tau / (1 + s * tau)
            / (1 + s / loop_bandwidth + s * s / (loop_bandwidth * pole))
            / (1 + s * loop.r_in * loop.cin))


def band_edges(loop):
    """Lower and upper -3 dB frequencies of pass_band, found on a fine logarithmic grid."""
    freq = np.logspace(1, 9, 16001)
    magnitude = np.abs(pass_band(freq, loop))
    level = magnitude.max() / math.sqrt(2)
    inside = np.nonzero(magnitude >= level)[0]
    return float(freq[inside[0]]), float(freq[inside[-1]])


def input_noise(freq, loop, ota_noise, source_resistance, temperature):
    """Input-referred noise density of the settled channel, V/rtHz.

        vn^2 = (vn_ota (Cin + Cf + Cx) / Cin)^2 + 4kT R_source + 2 (4kT / Rf) / (2 pi f Cin)^2

    vn_ota is the OTA's own differential input noise and R_source the differential source
    resistance. Each side's Rf puts its current noise on its summing node.
    """
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    ota = ota_noise * (loop.cin + loop.cf + loop.cx) / loop.cin
    rf = math.sqrt(2 * kt4 / loop.rf) / (2 * math.pi * freq * loop.cin)
    return math.sqrt(ota ** 2 + kt4 * source_resistance + rf ** 2)


# SETTLING IN RESET

def loop_derivatives(loop, slope, resistance, offset_in, lagging):
    """State derivatives of the loop, for state (v_sum, v_out, v_int, v_lag).

        dv_int/dt = clip(w_u (v_sum - v_os), +-SR), held at +-swing
        dv_out/dt = (v_int - v_out) w_2
        i_in = -v_lag / R_in
        (Cf + Cx) dv_sum/dt = i_in - Cf dv_out/dt + (-v_out - v_sum) / R
        dv_lag/dt = dv_sum/dt + i_in / Cin - dv_in/dt

    v_lag is how far Cin's input plate lags the source through R_in, and i_in the current that
    it carries into the summing node. The output feeds back inverted (Cf joins each summing node
    to the opposite output). R is the reset path in parallel with Rf in reset, Rf alone once
    released, and R and dv_in/dt are constant between the edges at which the run is split.
    Without lagging, or with R_in zero, the input plate follows the source and

        (Cin + Cf + Cx) dv_sum/dt = Cin dv_in/dt - Cf dv_out/dt + (-v_out - v_sum) / R
    """
    w_u = 2 * math.pi * loop.gbw
    w_2 = 2 * math.pi * loop.output_pole
    slew, swing = loop.slew, loop.swing

    def amplifier(v_sum, v_out, v_int):
        d_int = w_u * (v_sum - offset_in)
        d_int = slew if d_int > slew else -slew if d_int < -slew else d_int
        if (v_int >= swing and d_int > 0) or (v_int <= -swing and d_int < 0):
            d_int = 0.0
        return (v_int - v_out) * w_2, d_int

    if lagging and loop.r_in > 0:
        c_node = loop.cf + loop.cx
        conductance, cin, cf = 1 / loop.r_in, loop.cin, loop.cf

        def derivatives(v_sum, v_out, v_int, v_lag):
            d_out, d_int = amplifier(v_sum, v_out, v_int)
            current = -v_lag * conductance
            d_sum = (current - cf * d_out - (v_out + v_sum) / resistance) / c_node
            return d_sum, d_out, d_int, d_sum + current / cin - slope
        return derivatives

    c_sum = loop.cin + loop.cf + loop.cx
    drive = loop.cin * slope / c_sum
    feedback = loop.cf / c_sum
    leak = 1 / (resistance * c_sum)

    def derivatives(v_sum, v_out, v_int, v_lag):
        d_out, d_int = amplifier(v_sum, v_out, v_int)
        return drive - feedback * d_out - (v_out + v_sum) * leak, d_out, d_int, 0.0
    return derivatives


def runge_kutta(derivatives, state, first, last, largest):
    """Fixed-step fourth-order Runge-Kutta from first to last; the instants and the states."""
    count = max(1, math.ceil((last - first) / largest))
    h = (last - first) / count
    state = tuple(state)
    states = [state]
    for _ in range(count):
        k1 = derivatives(*state)
        k2 = derivatives(*[x + h / 2 * k for x, k in zip(state, k1)])
        k3 = derivatives(*[x + h / 2 * k for x, k in zip(state, k2)])
        k4 = derivatives(*[x + h * k for x, k in zip(state, k3)])
        state = tuple(x + h / 6 * (a + 2 * b + 2 * c + d)
                      for x, a, b, c, d in zip(state, k1, k2, k3, k4))
        states.append(state)
    return first + h * np.arange(count + 1), np.array(states)


def fast_stretches(windows, step_start):
    """Intervals in which the loop moves fast: around the step and around each reset."""
    return [(step_start - 1e-6, step_start + 2e-6)] + [(w.close - 1e-6, w.open + 1e-6) for w in windows]


def in_fast_stretch(start, windows, step_start):
    return any(first <= start < last for first, last in fast_stretches(windows, step_start))


def input_time_constant(loop):
    """R_in times Cin in series with Cf + Cx, the time that the input plate takes to catch up."""
    return loop.r_in * loop.cin * (loop.cf + loop.cx) / (loop.cin + loop.cf + loop.cx)


def max_step(loop, start, windows, step_start):
    """Step of the integration: fine while the loop moves fast, coarse once it only decays
    through Rf, and in both well inside the stability limit of the loop's fastest pole."""
    fastest = 2 * math.pi * max(loop.gbw, loop.output_pole)
    if in_fast_stretch(start, windows, step_start):
        if loop.r_in > 0:
            return min(1e-9, 0.2 / fastest, 0.5 * input_time_constant(loop))
        return min(1e-9, 0.2 / fastest)
    return min(20e-9, 0.5 / (2 * math.pi * loop.output_pole),
               0.5 / (2 * math.pi * loop.gbw * feedback_factor(loop)))


def simulate(loop, times, step, step_start, step_edge, windows, offset=0.0, kicks=(), initial=None):
    """Output and summing node of the loop at the given times.

    windows are the reset intervals, kicks (time, output step) the injections at release, each
    put on the summing node as the charge dV Cf. offset is the output offset that reset holds.
    initial is (v_sum, v_out, v_int), with the input plate on the source, or with v_lag too.
    The run is split at every edge, and at the ends of the fast stretches.
    """
    if loop.r_in < 0:
        raise ValueError(f"input resistance {loop.r_in:g} ohm is negative")
    times = np.asarray(times, dtype=float)
    parallel = 1 / (1 / loop.r_reset + 1 / loop.rf)
    c_sum = loop.cin + loop.cf + loop.cx
    kick_at = {time: change * loop.cf / c_sum for time, change in kicks}

    edges = {step_start, step_start + step_edge, *kick_at}
    for window in windows:
        edges.update((window.close, window.open))
    for first, last in fast_stretches(windows, step_start):
        edges.update((first, last))
    start, stop = times[0], times[-1]
    breaks = [start] + sorted(t for t in edges if start < t < stop) + [stop]

    state = (-offset, offset, offset) if initial is None else tuple(initial)
    if len(state) == 3:
        state += (0.0,)
    output = np.empty_like(times)
    summing = np.empty_like(times)
    for first, last in zip(breaks[:-1], breaks[1:]):
        if first in kick_at:
            state = (state[0] + kick_at[first],) + state[1:]
        middle = (first + last) / 2
        closed = any(w.close <= middle < w.open for w in windows)
        slope = step / step_edge if step_start <= middle < step_start + step_edge else 0.0
        lagging = in_fast_stretch(first, windows, step_start)
        # The coarse steps would not resolve the input plate's nanosecond pole, and outside the
        # fast stretches its lag is under a microvolt, so its charge goes to the summing node.
        if not lagging and state[3] != 0.0:
            state = (state[0] - loop.cin * state[3] / c_sum, state[1], state[2], 0.0)
        derivatives = loop_derivatives(loop, slope, parallel if closed else loop.rf, -offset,
                                       lagging)
        instants, states = runge_kutta(derivatives, state, first, last,
                                       max_step(loop, first, windows, step_start))
        inside = (times >= first) & (times <= last)
        summing[inside] = np.interp(times[inside], instants, states[:, 0])
        output[inside] = np.interp(times[inside], instants, states[:, 1])
        state = tuple(states[-1])
    return output, summing


# RESIDUAL TERMS

def settling_term(loop, step, step_start, step_edge, window, instant):
    """Output that the step leaves at the instant, from a settled released loop, with no offset
    and no injection: the summing node's charge when reset opens, decaying through Rf."""
    output, _ = simulate(loop, [step_start - 50e-9, instant], step, step_start, step_edge, [window])
    return float(output[-1])


def offset_term(sample):
    """The OTA's offset, held on Cin in reset, stays at the output with a gain of one."""
    return sample.offset


def injection_term(loop, sample, window, instant):
    """dV = Q_inj / Cf at release, decaying with tau = Rf Cf."""
    return sample.injection * np.exp(-(np.asarray(instant) - window.open) / settled_time_constant(loop))


def injected_charge(loop, sample):
    """Q_inj = dV Cf, the differential charge that the release leaves on the summing nodes,
    counted positive where it raises outp - outn (the output feeds back inverted)."""
    return sample.injection * loop.cf


def output_at(loop, sample, step, step_start, step_edge, window, instant):
    """Differential output at the instant: settling, offset and injection added."""
    return (settling_term(loop, step, step_start, step_edge, window, instant)
            + offset_term(sample) + injection_term(loop, sample, window, instant))


def residual_in(loop, sample, step, step_start, step_edge, window, instant):
    """Input-referred residual magnitude, V, as the benches refer it."""
    return abs(output_at(loop, sample, step, step_start, step_edge, window, instant)) / CHANNEL_GAIN


# FM0 EYE

def highpass_levels(levels, half_bit, start, amplitude, tau, times):
    """Settled channel's response, referred to its input, to FM0 half-bit levels that begin at
    start from a discharged high-pass: each level change of size d decays as d exp(-t / tau)."""
    times = np.asarray(times, dtype=float)
    changes = np.diff(np.concatenate([[0.0], np.asarray(levels, dtype=float)])) * amplitude / 2
    output = np.zeros_like(times)
    for index, change in enumerate(changes):
        edge = start + index * half_bit
        after = times >= edge
        output[after] += change * np.exp(-(times[after] - edge) / tau)
    return output


def eye_height(values, levels):
    """Smallest high half-bit less the largest low half-bit, sampled at the half-bit centres."""
    values = np.asarray(values)
    levels = np.asarray(levels)
    high, low = values[levels > 0], values[levels < 0]
    if high.size == 0 or low.size == 0:
        raise ValueError("eye: both levels must be present")
    return float(high.min() - low.max())

