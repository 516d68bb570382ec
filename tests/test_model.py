import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import decks  # noqa: E402
import fit  # noqa: E402
import rishold_model as model  # noqa: E402

def ideal_loop(**changes):
    values = dict(cin=50e-12, cf=5e-12, cx=0.0, rf=10e6, r_reset=40e3, gbw=200e6, slew=1e12,
                  swing=100.0, output_pole=1e9)
    values.update(changes)
    return model.Loop(**values)


# SEQUENCER TIMING

def test_reset_window_counts_the_synchroniser_and_the_length():
    window = model.reset_window(18e-6, 7, 62.5e-9, 10.5e-9, 3e-9, 4e-9)
    assert window.close == pytest.approx(18.1385e-6, abs=1e-12)
    assert window.open == pytest.approx(18.6395e-6, abs=1e-12)
    longer = model.reset_window(18e-6, 63, 62.5e-9, 10.5e-9, 3e-9, 4e-9)
    assert longer.open - window.open == pytest.approx(56 * 62.5e-9, abs=1e-12)


def test_reset_window_refuses_a_length_the_pins_cannot_set():
    with pytest.raises(ValueError):
        model.reset_window(18e-6, 128, 62.5e-9, 10.5e-9, 3e-9, 3e-9)


# SETTLING

def test_reset_settles_with_one_pole_at_r_cf():
    # with a fast OTA the summing node stays at ground and the output error decays as R Cf
    for r_reset in (40e3, 80e3):
        loop = ideal_loop(r_reset=r_reset)
        tau = r_reset * 5e-12
        times = np.array([0.0, tau])
        output, _ = model.simulate(loop, times, 0.0, -1.0, 1e-9, [model.Window(0.0, 1.0)],
                                   initial=[0.0, 0.1, 0.1])
        assert output[1] == pytest.approx(0.1 / math.e, rel=0.03)


def test_step_moves_the_output_against_the_input_through_the_gain():
    # released, a 10 mV step gives the output Cin/Cf times it, drooping through Rf Cf
    loop = ideal_loop()
    output, _ = model.simulate(loop, [0.0, 2e-6], 0.01, 0.5e-6, 100e-9, [])
    assert output[1] == pytest.approx(0.1 * math.exp(-1.45e-6 / 50e-6), rel=0.01)


def test_input_resistance_delays_a_ramp_but_keeps_its_charge():
    # the input plate lags a 0.1 V/us ramp by R_in Cin, 50 ns, which the gain of 10 carries to
    # the output; once the ramp ends the plate catches up and the charge is the same
    outputs = {}
    for r_in in (0.0, 1e3):
        loop = ideal_loop(rf=1e30, output_pole=200e6, r_in=r_in)
        outputs[r_in], _ = model.simulate(loop, [0.0, 1e-6, 2e-6], 0.1, 0.5e-6, 1e-6, [])
    assert outputs[1e3][1] - outputs[0.0][1] == pytest.approx(-10 * 1e3 * 50e-12 * 0.1e6, rel=0.03)
    assert outputs[1e3][2] == pytest.approx(outputs[0.0][2], abs=1e-4)
    assert outputs[0.0][2] == pytest.approx(1.0, rel=0.01)


def test_negative_input_resistance_is_refused():
    with pytest.raises(ValueError):
        model.simulate(ideal_loop(r_in=-100.0), [0.0, 1e-6], 0.0, -1.0, 1e-9, [])


def test_settling_term_falls_with_reset_length():
    loop = model.Loop(cin=50e-12, cf=5e-12, cx=5e-12, rf=10e6, r_reset=40e3, gbw=25e6,
                      slew=12e6, swing=1.7, output_pole=5e6)
    short = model.reset_window(18e-6, 7, 62.5e-9, 10.5e-9, 3e-9, 3e-9)
    long = model.reset_window(18e-6, 63, 62.5e-9, 10.5e-9, 3e-9, 3e-9)
    left_short = model.settling_term(loop, 0.3, 18e-6, 100e-9, short, 33e-6)
    left_long = model.settling_term(loop, 0.3, 18e-6, 100e-9, long, 33e-6)
    assert abs(left_short) > 1e-3
    assert abs(left_long) < 1e-5


def test_residual_keeps_a_step_that_the_reset_left_unsettled():
    # with a fast OTA the stored error decays as R Cf in reset, so 1 us of reset after the step
    # leaves the 300 mV step times exp(-1 us / 199 ns) at the input, 2.0 mV
    loop = ideal_loop(gbw=2e9, output_pole=1e10)
    window = model.Window(0.0, 1.1e-6)
    sample = model.Sample(offset=0.0, injection=0.0)
    tau = 1 / (1 / loop.r_reset + 1 / loop.rf) * loop.cf
    expected = 0.3 * math.exp(-(1e-6 - 0.5e-9) / tau) * math.exp(-10e-9 / 50e-6)
    residual = model.residual_in(loop, sample, 0.3, 0.1e-6, 1e-9, window, 1.11e-6)
    assert residual == pytest.approx(expected, rel=0.03)


# INJECTION AND OFFSET

def test_injection_decays_with_rf_cf():
    loop = ideal_loop()
    window = model.Window(0.0, 1e-6)
    sample = model.Sample(offset=0.0, injection=1e-3)
    tau = model.settled_time_constant(loop)
    assert tau == pytest.approx(50e-6)
    assert model.injection_term(loop, sample, window, 1e-6 + tau) == pytest.approx(1e-3 / math.e)
    assert model.injected_charge(loop, sample) == pytest.approx(5e-15)


def test_injection_kick_leaves_its_own_sign_at_the_output():
    loop = ideal_loop()
    window = model.Window(0.0, 1e-6)
    for change in (1e-3, -2e-3):
        output, _ = model.simulate(loop, [0.5e-6, 1.5e-6], 0.0, -1.0, 1e-9, [window],
                                   kicks=[(1e-6, change)])
        assert output[1] == pytest.approx(change, rel=0.03)


def test_offset_is_held_through_reset_and_after_it():
    loop = ideal_loop()
    window = model.Window(0.0, 1e-6)
    output, _ = model.simulate(loop, [0.0, 0.9e-6, 2e-6], 0.0, -1.0, 1e-9, [window], offset=4e-3)
    assert output == pytest.approx([4e-3, 4e-3, 4e-3], rel=0.01)
    assert model.offset_term(model.Sample(offset=4e-3, injection=0.0)) == 4e-3


def test_residual_adds_the_terms_before_taking_the_magnitude():
    loop = ideal_loop()
    window = model.Window(0.0, 1e-6)
    sample = model.Sample(offset=2e-3, injection=-5e-3)
    at = 1e-6 + 0.1 * model.settled_time_constant(loop)
    expected = abs(2e-3 - 5e-3 * math.exp(-0.1)) / model.CHANNEL_GAIN
    assert model.residual_in(loop, sample, 0.0, -1e-6, 1e-9, window, at) == pytest.approx(expected, rel=0.02)


# SETTLED CHANNEL

def test_corners_follow_rf_cf_and_beta_gbw():
    loop = ideal_loop(gbw=20e6, output_pole=1e9)
    assert model.lf_corner(loop) == pytest.approx(1 / (2 * math.pi * 50e-6))
    low, high = model.band_edges(loop)
    assert low == pytest.approx(3183, rel=0.02)
    assert high == pytest.approx(20e6 / 11, rel=0.03)
    gain = abs(model.pass_band([100e3], loop)[0])
    assert gain == pytest.approx(10, rel=0.01)


def test_pass_band_has_the_input_pole_at_r_in_cin():
    loop = ideal_loop(gbw=20e6, output_pole=1e9)
    lagging = ideal_loop(gbw=20e6, output_pole=1e9, r_in=500.0)
    pole = 1 / (2 * math.pi * 500.0 * 50e-12)
    ratio = model.pass_band([pole], lagging)[0] / model.pass_band([pole], loop)[0]
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert np.angle(ratio, deg=True) == pytest.approx(-45.0, abs=1e-6)


def test_input_noise_terms():
    loop = ideal_loop(cx=0.0)
    kt4 = 4 * model.BOLTZMANN * 300.15
    source_only = model.input_noise(100e3, ideal_loop(rf=1e30), 0.0, 400.0, 27.0)
    assert source_only == pytest.approx(math.sqrt(kt4 * 400), rel=1e-6)
    rf_only = model.input_noise(100e3, loop, 0.0, 0.0, 27.0)
    assert rf_only == pytest.approx(math.sqrt(2 * kt4 / 10e6) / (2 * math.pi * 100e3 * 50e-12), rel=1e-6)
    ota_only = model.input_noise(100e3, ideal_loop(rf=1e30), 10e-9, 0.0, 27.0)
    assert ota_only == pytest.approx(10e-9 * 55 / 50, rel=1e-6)


# EYE

def test_eye_height_takes_the_worst_of_each_level():
    levels = np.array([1, -1, 1, -1])
    assert model.eye_height([1.0, -1.0, 0.6, -0.8], levels) == pytest.approx(1.4)
    assert model.eye_height([0.6, -0.8, 1.0, -1.0], levels) == pytest.approx(1.4)
    with pytest.raises(ValueError):
        model.eye_height([1.0, 1.0], np.array([1, 1]))


def test_highpass_levels_droop_with_tau():
    times = np.array([0.0, 10e-6])
    seen = model.highpass_levels([1, 1], 5e-6, 0.0, 2.0, 10e-6, times)
    assert seen == pytest.approx([1.0, math.exp(-1)], rel=1e-6)


# FITS

def test_fit_decay_finds_level_and_step():
    time = np.linspace(0, 5e-6, 500)
    values = 2e-3 - 3e-3 * np.exp(-time / 50e-6)
    level, step = fit.fit_decay(time, values, 0.0, 0.5e-6, 5e-6, 50e-6)
    assert level == pytest.approx(2e-3, rel=1e-6)
    assert step == pytest.approx(-3e-3, rel=1e-6)


def test_offset_and_injection_from_a_release():
    time = np.linspace(0, 4e-6, 4001)
    release = 1e-6
    values = np.where(time < release, 2e-3, 2e-3 - 3e-3 * np.exp(-(time - release) / 50e-6))
    sample = fit.offset_and_injection(time, values, release, 50e-6)
    assert sample.offset == pytest.approx(2e-3, rel=1e-6)
    assert sample.injection == pytest.approx(-3e-3, rel=1e-4)


def test_fit_decay_refuses_a_short_record():
    with pytest.raises(fit.FitError):
        fit.fit_decay(np.linspace(0, 1e-6, 5), np.zeros(5), 0.0, 0.0, 1e-6, 50e-6)


def test_fit_settling_recovers_gbw_reset_path_and_input_resistance():
    truth = model.Loop(cin=50e-12, cf=5e-12, cx=5e-12, rf=10e6, r_reset=40e3, gbw=25e6,
                       slew=12e6, swing=1.7, output_pole=5e6, r_in=300.0)
    window = model.Window(1.14e-6, 1.765e-6)
    sample = model.Sample(offset=0.0, injection=0.0)
    time = np.linspace(0.95e-6, 3.2e-6, 2000)
    out, summed = model.simulate(truth, time, 0.3, 1e-6, 100e-9, [window])
    start = model.Loop(cin=50e-12, cf=5e-12, cx=3e-12, rf=10e6, r_reset=55e3, gbw=18e6,
                       slew=15e6, swing=1.5, output_pole=8e6, r_in=600.0)
    fitted, rms = fit.fit_settling(start, time, out, summed, 0.3, 1e-6, 100e-9, window, sample,
                                   0.95e-6, 3.15e-6, points=300)
    assert fitted.gbw == pytest.approx(25e6, rel=0.05)
    assert fitted.r_reset == pytest.approx(40e3, rel=0.05)
    assert fitted.r_in == pytest.approx(300.0, rel=0.1)
    assert rms < 5e-3


def _fit_with_costs(monkeypatch, costs, starts):
    """fit_settling with least_squares replaced: each start ends at its own Cx and cost."""
    class Result:
        status = 1

    def fake(function, vector, args, **options):
        result = Result()
        result.x = np.array(vector, dtype=float)
        result.cost = costs[round(vector[0] * fit.SCALE["cx"] * 1e12)] if args[0] else 1.0
        return result

    monkeypatch.setattr(fit, "least_squares", fake)
    loop = model.Loop(cin=50e-12, cf=5e-12, cx=2e-12, rf=10e6, r_reset=40e3, gbw=25e6,
                      slew=12e6, swing=1.7, output_pole=5e6, r_in=300.0)
    window = model.Window(1.14e-6, 1.765e-6)
    time = np.linspace(0.95e-6, 3.2e-6, 400)
    out, summed = model.simulate(loop, time, 0.3, 1e-6, 100e-9, [window])
    fitted, _ = fit.fit_settling(loop, time, out, summed, 0.3, 1e-6, 100e-9, window,
                                 model.Sample(0.0, 0.0), 0.95e-6, 3.15e-6, points=100, cx_starts=starts)
    return fitted.cx


def test_fit_settling_keeps_the_start_with_the_lowest_cost(monkeypatch):
    costs = {1: 7.0, 3: 2.0, 5: 9.0}
    assert _fit_with_costs(monkeypatch, costs, (1e-12, 3e-12, 5e-12)) == pytest.approx(3e-12)
    assert _fit_with_costs(monkeypatch, costs, (5e-12, 3e-12, 1e-12)) == pytest.approx(3e-12)
    costs = {1: 2.0, 3: 7.0, 5: 9.0}
    assert _fit_with_costs(monkeypatch, costs, (5e-12, 3e-12, 1e-12)) == pytest.approx(1e-12)
    with pytest.raises(fit.FitError):
        _fit_with_costs(monkeypatch, costs, ())


def test_release_output_takes_the_lag_off_the_charge():
    loop = model.Loop(cin=50e-12, cf=5e-12, cx=5e-12, rf=10e6, r_reset=40e3, gbw=25e6,
                      slew=12e6, swing=1.7, output_pole=5e6, r_in=200.0)
    time = np.linspace(0.0, 100e-9, 101)
    summing = -10e-3 + 1e5 * time
    left = fit.release_output(loop, time, np.full_like(time, 50e-3), summing)
    # 12 times the summing node, less 10 Cin R_in = 100 ns of its 0.1 mV/ns
    assert left[50] == pytest.approx(50e-3 + 12 * (-5e-3) - 10e-3, abs=1e-9)


def test_release_output_predicts_the_model_s_own_release():
    loop = model.Loop(cin=44.3e-12, cf=4.43e-12, cx=2.4e-12, rf=1e30, r_reset=36.7e3, gbw=26.3e6,
                      slew=9.6e6, swing=1.52, output_pole=8.8e6, r_in=200.0)
    window = model.Window(1.1385e-6, 1.6385e-6)
    before = np.linspace(window.open - 40e-9, window.open, 41)
    times = np.concatenate([[0.95e-6], before, [window.open + 1.5e-6]])
    out, summed = model.simulate(loop, times, 0.3, 1e-6, 100e-9, [window])
    left = fit.release_output(loop, before, out[1:-1], summed[1:-1])[-1]
    charge_only = out[-2] + (loop.cin + loop.cf + loop.cx) / loop.cf * summed[-2]
    assert left == pytest.approx(out[-1], abs=1e-3)
    assert abs(charge_only - out[-1]) > 5e-3


def test_crossings_tell_the_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert fit.crossings(time, values, 1.0, rising=True) == pytest.approx([0.5])
    assert fit.crossings(time, values, 1.0, rising=False) == pytest.approx([2.5])


# BENCH

def test_agreement_uses_the_larger_of_twenty_percent_and_fifty_microvolts():
    assert bench.agreement(1.2e-3, 1.0e-3) == pytest.approx(1.0)
    assert bench.agreement(0.8e-3, 1.0e-3) == pytest.approx(1.0)
    assert bench.agreement(1.0e-3, 1.2e-3) == pytest.approx(0.2e-3 / 0.24e-3)
    assert bench.agreement(0.06e-3, 0.01e-3) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        bench.agreement(-1e-3, 1e-3)


def test_printed_values_must_be_there_and_numbers():
    log = "gbw_hz = 2.5e7\nr_reset_ohm = oops\n"
    assert decks.printed(log, "gbw_hz") == pytest.approx(2.5e7)
    with pytest.raises(decks.SimulationError):
        decks.printed(log, "rf_ohm")
    with pytest.raises(decks.SimulationError):
        decks.printed(log, "r_reset_ohm")


def test_bench_timing_matches_the_decks():
    step = (ROOT / "benches" / "step.sp").read_text()
    assert re.search(r"\.param t_cw = 6u", step)
    assert re.search(r"tran 10n 21u", step)
    assert re.search(r"\.param step_delay = 0\n", step) and re.search(r"\.param step_edge = 100n\n", step)
    assert re.search(r"pwl\(0 0\.9 \{t_cw \+ step_delay\} 0\.9 \{t_cw \+ step_delay \+ step_edge\} 1\.05\)", step)
    # the enable reaches the ring 1 ns (the converter's delay) after its source steps, and the
    # ring first rises one period after that
    sequence = (ROOT / "benches" / "sequence.spice").read_text()
    enable = re.search(r"Vclk_run clk_run_source 0 pwl\(0 0 [0-9.]+n 0 ([0-9.]+)n \{vdd\}\)", sequence)
    half = re.search(r"\.model clk_ring d_nand rise_delay=([0-9.]+)n fall_delay=([0-9.]+)n", sequence)
    assert enable and half and half.group(1) == half.group(2)
    first_rise = (float(enable.group(1)) + 1 + 2 * float(half.group(1))) * 1e-9
    assert bench.PERIOD == pytest.approx(2 * float(half.group(1)) * 1e-9)
    assert (first_rise - bench.FIRST_EDGE) / bench.PERIOD == pytest.approx(1.0)
    assert bench.STROBE == 6e-6 and bench.INSTANT == 21e-6 and bench.STEP == 0.3
    loop = (ROOT / "benches" / "model_loop.sp").read_text()
    assert ".param t_step = 5u" in loop
    assert bench.LOOP_STEP == 5e-6


def test_compose_copies_root_files_beside_the_deck_for_a_root_with_capitals(tmp_path, monkeypatch):
    root = tmp_path / "Project"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "Seq.vvp").write_text("vvp image")
    (root / "benches" / "cosim.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/rtl/Seq.vvp"]\n')
    (root / "benches" / "deck.sp").write_text("title\n.include cosim.spice\nA1 [a] [b] m\n.end\n")
    monkeypatch.setattr(decks, "ROOT", root)
    monkeypatch.setattr(decks, "BENCHES", root / "benches")
    folder = tmp_path / "run"
    folder.mkdir()
    text = decks.compose("deck.sp", folder, "/h.spice", "/n.spice").read_text()
    assert 'sim_args=["./seq.vvp"]' in text
    assert "$ROOT" not in text and str(root) not in text
    assert (folder / "seq.vvp").read_text() == "vvp image"
    (root / "build" / "rtl" / "Seq.vvp").unlink()
    with pytest.raises(decks.SimulationError):
        decks.compose("deck.sp", folder, "/h.spice", "/n.spice")


def test_compose_puts_the_netlist_in_place_of_the_cells(tmp_path):
    path = decks.compose("model_hp.sp", tmp_path, "/h.spice", "/n.spice")
    text = path.read_text().splitlines()
    assert text[1:3] == [".include /h.spice", ".include /n.spice"]
    assert not any("../spice/" in line for line in text)
    assert any("alterparam rf_dt" in line for line in text)
    with pytest.raises(decks.SimulationError):
        decks.compose("model_hp.sp", tmp_path, "/h.spice", "/n.spice", params={"absent": 1})
