"""Parameters of the Rishold model, taken from block simulations."""

from dataclasses import replace

import numpy as np
from scipy.optimize import least_squares

import rishold_model as model


class FitError(ValueError):
    pass


# WAVEFORMS

def crossings(time, values, level, rising):
    """Interpolated instants at which the waveform crosses the level in one direction."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def mean_between(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three points between {start:g} and {stop:g} s")
    return float(np.mean(values[inside]))


# OFFSET AND INJECTION

def fit_decay(time, values, release, start, stop, tau):
    """Fit v(t) = a + b exp(-(t - release) / tau) between start and stop, tau known.

    Returns (a, b): the level that the decay tends to and the step at release.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"decay: fewer than ten points between {start:g} and {stop:g} s")
    basis = np.column_stack([np.ones(np.count_nonzero(inside)),
                             np.exp(-(time[inside] - release) / tau)])
    (level, step), *_ = np.linalg.lstsq(basis, np.asarray(values)[inside], rcond=None)
    return float(level), float(step)


def offset_and_injection(time, vdiff, release, tau, settle=0.4e-6, hold=0.5e-6, span=2.5e-6):
    """Offset held in reset and the injection step at a release, from the output.

    The offset is the output's mean over the last part of reset. After the loop's fast settling
    the output decays from offset + injection towards the offset with tau, so the step is
    extrapolated back to the release.
    """
    offset = mean_between(time, vdiff, release - hold, release - 20e-9)
    _, step = fit_decay(time, np.asarray(vdiff) - offset, release, release + settle,
                        release + span, tau)
    return model.Sample(offset=offset, injection=step)


# SETTLING

# The settling fit has more than one minimum in Cx, so it starts from several. From one start at
# 5 pF it stopped at 3.6 pF on one extracted sample at ff_hot and put the residual of a 0.5 us
# reset 22% under the transistors'; from 1 pF the same run ended lower in cost and within 9%.
CX_STARTS = (1e-12, 3e-12, 5e-12)
FITTED = ("cx", "r_reset", "gbw", "slew", "swing", "output_pole", "r_in")
SCALE = {"cx": 1e-12, "r_reset": 1e4, "gbw": 1e7, "slew": 1e7, "swing": 1.0, "output_pole": 1e7,
         "r_in": 1e3}
LOWER = {"cx": 0.0, "r_reset": 5e3, "gbw": 2e6, "slew": 1e6, "swing": 0.3, "output_pole": 1e6,
         "r_in": 100.0}
UPPER = {"cx": 20e-12, "r_reset": 200e3, "gbw": 200e6, "slew": 200e6, "swing": 4.0,
         "output_pole": 100e6, "r_in": 5e3}


def release_output(loop, time, output, summing):
    """Output that a release at each instant would leave once the summing node has settled:
    the summing node's charge, less what the input plates still owe it while they lag.

        v_left = v_out + (Cin + Cf + Cx) / Cf v_sum - (Cin / Cf) R_in Cin dv_sum/dt

    The input is taken as still, as it is through the reset.
    """
    ratio = (loop.cin + loop.cf + loop.cx) / loop.cf
    lag = loop.cin / loop.cf * loop.r_in * loop.cin
    return output + ratio * summing - lag * np.gradient(summing, time)


def fit_settling(loop, time, vdiff, vsum, step, step_start, step_edge, window, sample,
                 start, stop, points=600, cx_starts=CX_STARTS):
    """Loop parameters that make the model follow a block run through the step and the release.

    The run starts released from a known state at start. A first pass fits the output and the
    summing node over the whole run. A second adds, with relative weights because they decide
    the residual, the output that a release would leave (release_output) over the last part of
    reset, and the output after the release. Cin, Cf and Rf stay as measured; the others are
    fitted, starting from loop's with Cx at each of cx_starts in turn, and the fit whose second
    pass ends with the lowest cost is kept.
    """
    grid = np.linspace(start, stop, points)
    output = np.interp(grid, time, vdiff)
    summing = np.interp(grid, time, vsum)
    initial = [summing[0], output[0], output[0]]
    kicks = [(window.open, sample.injection)]
    tail = (grid > window.close + 0.3e-6) & (grid < window.open)
    released = grid > window.open + 0.3e-6
    if np.count_nonzero(tail) < 10 or np.count_nonzero(released) < 10:
        raise FitError("settling fit: the run holds too little of the reset's tail or of the release")

    def trial(vector):
        values = {name: value * SCALE[name] for name, value in zip(FITTED, vector)}
        return replace(loop, **values)

    def residuals(vector, weighted):
        candidate = trial(vector)
        out, summed = model.simulate(candidate, grid, step, step_start, step_edge, [window],
                                     offset=sample.offset, kicks=kicks, initial=initial)
        trajectory = [(out - output) / 20e-3, (summed - summing) / 2e-3]
        if not weighted:
            return np.concatenate(trajectory)
        left = release_output(candidate, grid, out, summed)
        left_seen = release_output(candidate, grid, output, summing)
        return np.concatenate([
            0.3 * trajectory[0], 0.3 * trajectory[1],
            0.5 * (left - left_seen)[tail] / (0.03 * np.abs(left_seen[tail]) + 1e-3),
            (out - output)[released] / (0.02 * np.abs(output[released]) + 0.2e-3)])

    # the large-signal trajectory first, then the tail and the release with their weights
    lower = np.array([LOWER[name] / SCALE[name] for name in FITTED])
    upper = np.array([UPPER[name] / SCALE[name] for name in FITTED])
    if not cx_starts:
        raise FitError("settling fit: no starting Cx")
    best = None
    for cx in cx_starts:
        vector = np.array([(cx if name == "cx" else getattr(loop, name)) / SCALE[name] for name in FITTED])
        vector = np.clip(vector, lower, upper)
        for weighted in (False, True):
            result = least_squares(residuals, vector, args=(weighted,), bounds=(lower, upper),
                                   diff_step=0.01, x_scale="jac", max_nfev=100)
            if result.status < 0:
                raise FitError(f"settling fit: {result.message}")
            vector = result.x
        if best is None or result.cost < best.cost:
            best = result
    fitted = trial(best.x)
    out, _ = model.simulate(fitted, grid, step, step_start, step_edge, [window],
                            offset=sample.offset, kicks=kicks, initial=initial)
    return fitted, float(np.sqrt(np.mean((out - output) ** 2)))
