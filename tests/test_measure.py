import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import fm0  # noqa: E402
import measure as m  # noqa: E402

TIME = np.linspace(0, 20e-6, 2001)


def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{v:.9g}" for v in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


# RESIDUAL

def test_residual_is_output_over_ten_in_mv():
    assert m.residual_in_mv(TIME, np.full_like(TIME, 4e-3), 15e-6) == pytest.approx(0.4)


def test_large_negative_residual_is_a_large_figure():
    assert m.residual_in_mv(TIME, np.full_like(TIME, -60e-3), 15e-6) == pytest.approx(6.0)


def test_residual_takes_the_named_instant():
    vdiff = np.where(TIME < 15e-6, 0.0, 1e-3)
    assert m.residual_in_mv(TIME, vdiff, 10e-6) == pytest.approx(0.0)
    assert m.residual_in_mv(TIME, vdiff, 16e-6) == pytest.approx(0.1)


def test_residual_outside_run_fails():
    with pytest.raises(m.MeasureError):
        m.residual_in_mv(TIME, TIME, 25e-6)


# OFFSET

def test_offset_keeps_its_sign():
    assert m.output_offset_mv(TIME, np.full_like(TIME, -3e-3), 19e-6) == pytest.approx(-3.0)


# TEST MODE

def test_dc_error_picks_worst_side_in_either_order():
    out = np.full_like(TIME, 0.9)
    small, large = out - 0.1e-3, out - 2e-3
    assert m.dc_error_mv(TIME, [out, out], [small, large], 18e-6, 20e-6) == pytest.approx(2.0)
    assert m.dc_error_mv(TIME, [out, out], [large, small], 18e-6, 20e-6) == pytest.approx(2.0)


def test_dc_error_of_pad_above_output_is_positive():
    out = np.full_like(TIME, 0.9)
    assert m.dc_error_mv(TIME, [out, out], [out + 2e-3, out], 18e-6, 20e-6) == pytest.approx(2.0)


def test_dc_error_at_level_takes_the_side_at_the_level():
    high, low = np.full_like(TIME, 0.9), np.full_like(TIME, 0.72)
    windows = [(18e-6, 20e-6)]
    assert m.dc_error_at_level_mv(TIME, [high, low], [high - 0.3e-3, low - 5e-3], windows, 0.9) == pytest.approx(0.3)
    assert m.dc_error_at_level_mv(TIME, [low, high], [low - 5e-3, high - 0.3e-3], windows, 0.9) == pytest.approx(0.3)


def test_dc_error_at_level_takes_the_worse_window_in_either_order():
    outp = np.where(TIME < 10e-6, 0.9, 0.72)
    outn = np.where(TIME < 10e-6, 0.72, 0.9)
    padp = outp + np.where(TIME < 10e-6, 0.2e-3, 0.0)
    padn = outn - np.where(TIME < 10e-6, 0.0, 0.4e-3)
    windows = [(5e-6, 8e-6), (15e-6, 18e-6)]
    assert m.dc_error_at_level_mv(TIME, [outp, outn], [padp, padn], windows, 0.9) == pytest.approx(0.4)
    assert m.dc_error_at_level_mv(TIME, [outp, outn], [padp, padn], windows[::-1], 0.9) == pytest.approx(0.4)


def test_dc_error_at_level_needs_a_window_inside_the_run():
    out = np.full_like(TIME, 0.9)
    with pytest.raises(m.MeasureError):
        m.dc_error_at_level_mv(TIME, [out, out], [out, out], [], 0.9)
    with pytest.raises(m.MeasureError):
        m.dc_error_at_level_mv(TIME, [out, out], [out, out], [(19e-6, 22e-6)], 0.9)


# POWER-UP

def test_latched_output_gives_large_cm_error():
    zero = np.zeros_like(TIME)
    assert m.cm_error_mv(TIME, zero, zero, np.full_like(TIME, 0.81), 18e-6, 20e-6) == pytest.approx(810)


def test_cm_error_above_reference():
    high = np.full_like(TIME, 0.95)
    assert m.cm_error_mv(TIME, high, high - 0.02, np.full_like(TIME, 0.9), 18e-6, 20e-6) == pytest.approx(40)


def test_supply_current_from_negative_source_current():
    assert m.supply_current_ma(TIME, np.full_like(TIME, -0.2e-3), 18e-6, 20e-6) == pytest.approx(0.2)
    with pytest.raises(m.MeasureError):
        m.supply_current_ma(TIME, np.full_like(TIME, 0.2e-3), 18e-6, 20e-6)


# FUNCTION

def levels_wave(time, start, half, levels, amplitude):
    index = np.clip(((time - start) // half).astype(int), 0, len(levels) - 1)
    return np.where(time < start, 0.0, amplitude * np.asarray(levels)[index])


def test_bit_errors_count_flipped_half_bits():
    pattern = fm0.PATTERN_640K
    time = np.linspace(0, 52e-6, 52001)
    levels = pattern.levels()
    clean = levels_wave(time, pattern.start, pattern.half_bit, levels, 25e-3)
    args = (pattern.start, pattern.half_bit, levels, pattern.judge_from)
    assert m.bit_errors(time, clean, *args) == 0
    assert m.bit_errors(time, -clean, *args) > 8
    flipped = levels.copy()
    flipped[-3] *= -1
    assert m.bit_errors(time, levels_wave(time, pattern.start, pattern.half_bit, flipped, 25e-3), *args) == 1


def test_bit_errors_need_the_whole_pattern():
    pattern = fm0.PATTERN_640K
    time = np.linspace(0, 25e-6, 101)
    with pytest.raises(m.MeasureError):
        m.bit_errors(time, np.ones_like(time), pattern.start, pattern.half_bit, pattern.levels(),
                     pattern.judge_from)


def test_fm0_inverts_at_every_bit_boundary():
    levels = fm0.PATTERN_640K.levels()
    assert np.all(levels[1:-1:2] != levels[2::2])
    data = fm0.PATTERN_640K.data()
    assert np.array_equal(levels[0::2] != levels[1::2], data == 0)


# AC

def test_band_corners_of_known_band_pass():
    freq = np.logspace(1, 9, 801)
    s = 2j * np.pi * freq
    low, high = 3e3, 2e6
    gain = 10 * (s / (2 * np.pi * low)) / (1 + s / (2 * np.pi * low)) / (1 + s / (2 * np.pi * high))
    f_low, f_high, peak = m.band_corners(freq, gain)
    assert f_low == pytest.approx(low, rel=0.02)
    assert f_high == pytest.approx(high, rel=0.02)
    assert peak == pytest.approx(10, rel=0.01)


def test_band_corners_need_both_crossings():
    freq = np.logspace(3, 5, 21)
    with pytest.raises(m.MeasureError):
        m.band_corners(freq, np.ones(21))


# HD3

def test_third_harmonic_level():
    time = np.linspace(0, 60e-6, 60001)
    wave = np.sin(2 * np.pi * 1e5 * time) + 0.01 * np.sin(2 * np.pi * 3e5 * time)
    assert m.harmonic_dbc(time, wave, 1e5, 20e-6, 4) == pytest.approx(-40, abs=0.2)
    assert m.harmonic_dbc(time, wave, 1e5, 20e-6, 4, order=2) < -100


# FILES

def test_read_table_round_trip(tmp_path):
    path = write(tmp_path / "a.data", ["time", "vdiff"], [TIME, TIME * 2])
    table = m.read_table(path, ["time", "vdiff"])
    assert table["vdiff"][-1] == pytest.approx(40e-6)


def test_read_table_takes_node_voltage_names(tmp_path):
    path = write(tmp_path / "a.data", ["time", "v(outp)"], [TIME, TIME])
    assert "outp" in m.read_table(path, ["outp"])


def test_read_table_missing_column_fails(tmp_path):
    path = write(tmp_path / "a.data", ["time", "other"], [TIME, TIME])
    with pytest.raises(m.MeasureError):
        m.read_table(path, ["time", "vdiff"])


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "a.data"
    path.write_text("time vdiff\n0 1\n1e-6 nonsense\n")
    with pytest.raises(m.MeasureError):
        m.read_table(path, ["time", "vdiff"])
    with pytest.raises(m.MeasureError):
        m.read_table(tmp_path / "absent.data", ["time"])


@pytest.mark.parametrize("bench", sorted(m.BENCHES))
def test_bench_entry_fails_on_missing_file(tmp_path, bench):
    with pytest.raises(m.MeasureError):
        m.BENCHES[bench](tmp_path)


def test_step_entry_reads_last_point(tmp_path, capsys):
    write(tmp_path / "step.data", ["time", "vdiff", "cm_error"],
          [TIME, np.where(TIME < 19e-6, 0.5, -8e-3), np.where(TIME < 19e-6, -0.5, 0.004)])
    m.step(tmp_path)
    assert capsys.readouterr().out.strip() == "residual_in_mv = 0.8"


@pytest.mark.parametrize("level", [-0.9, -0.15, 0.15, 0.9])
def test_step_entry_fails_on_a_dead_or_railed_channel(tmp_path, level):
    write(tmp_path / "step.data", ["time", "vdiff", "cm_error"],
          [TIME, np.full_like(TIME, 1e-6), np.full_like(TIME, level)])
    with pytest.raises(m.MeasureError, match="not working"):
        m.step(tmp_path)


def test_offset_entry_keeps_both_signs(tmp_path, capsys):
    write(tmp_path / "offset.data", ["time", "vdiff", "cm_error"],
          [TIME, np.full_like(TIME, -4e-3), np.where(TIME < 19e-6, -0.3, 7e-3)])
    m.offset(tmp_path)
    assert capsys.readouterr().out.split() == ["vout_os_mv", "=", "-4", "vocm_error_mv", "=", "7"]


def test_rearm_entry_takes_the_last_microsecond(tmp_path, capsys):
    high = np.where(TIME < 19e-6, 1.1, 0.83)
    write(tmp_path / "rearm.data", ["time", "outp", "outn", "vcm"],
          [TIME, high, high - 0.02, np.full_like(TIME, 0.81)])
    m.rearm(tmp_path)
    assert capsys.readouterr().out.split() == ["cm_error_rearm_mv", "=", "10"]


def test_powerup_entry_reports_latched_output(tmp_path, capsys):
    zero = np.zeros_like(TIME)
    write(tmp_path / "powerup.data", ["time", "outp", "outn", "vcm", "idd"],
          [TIME, zero, zero, np.full_like(TIME, 0.9), np.full_like(TIME, -0.2e-3)])
    m.powerup(tmp_path)
    assert capsys.readouterr().out.split() == ["cm_error_mv", "=", "900", "idd_ma", "=", "0.2"]


# STABILITY

def probe_runs(freq, gm=1e-3, output=100e3, cap=10e-12, load=20e3, feedback=50e3, sense=20e-12):
    """Tian's two runs on an inverting transconductor loop, solved by nodes, with ngspice's
    conventions: the probe source runs from the amplifier side (+) to the load side, its current
    enters at +, and the current probe injects into the load side."""
    runs = []
    for source, injected in ((1.0, 0.0), (0.0, 1.0)):
        v_load, i_probe = [], []
        for f in freq:
            s = 2j * np.pi * f
            z_out = 1 / (1 / output + s * cap)
            z_sense = 1 / (s * sense)
            # unknowns: amplifier node, load node, feedback node, probe current
            matrix = np.array([
                [1 / z_out, 0, gm, 1],
                [0, 1 / load + 1 / feedback, -1 / feedback, -1],
                [0, -1 / feedback, 1 / feedback + 1 / z_sense, 0],
                [1, -1, 0, 0]], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([0, injected, 0, source], dtype=complex))
            v_load.append(solution[1])
            i_probe.append(solution[3])
        runs.append((np.array(v_load), np.array(i_probe)))
    return runs


def true_loop(freq, gm=1e-3, output=100e3, cap=10e-12, load=20e3, feedback=50e3, sense=20e-12):
    s = 2j * np.pi * np.asarray(freq)
    z_out = 1 / (1 / output + s * cap)
    z_sense = 1 / (s * sense)
    z_load = 1 / (1 / load + 1 / (feedback + z_sense))
    return gm * (1 / (1 / z_out + 1 / z_load)) * z_sense / (feedback + z_sense)


def test_tian_loop_recovers_known_return_ratio():
    freq = np.logspace(1, 9, 321)
    (v_injected, i_injected), (v_node, i_node) = probe_runs(freq)
    loop = m.tian_loop(v_injected, i_injected, v_node, i_node)
    assert np.allclose(loop, true_loop(freq), rtol=1e-9)


def test_phase_margin_of_known_loop():
    freq = np.logspace(1, 9, 321)
    (v_injected, i_injected), (v_node, i_node) = probe_runs(freq)
    ugf, margin, gain = m.unity_crossing(freq, m.tian_loop(v_injected, i_injected, v_node, i_node), "known")
    exact = true_loop(np.logspace(5, 8, 300001))
    crossing = np.argmin(abs(abs(exact) - 1))
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[crossing])), abs=0.05)
    assert ugf == pytest.approx(np.logspace(5, 8, 300001)[crossing], rel=1e-3)
    assert gain == pytest.approx(20 * np.log10(abs(true_loop(freq[:1])[0])), abs=0.01)


def test_doubled_transconductance_moves_the_margin():
    freq = np.logspace(1, 9, 321)
    single = m.unity_crossing(freq, true_loop(freq), "single")
    double = m.unity_crossing(freq, true_loop(freq, gm=2e-3), "double")
    assert double[0] > 1.5 * single[0]
    assert double[1] < single[1] - 5


def test_positive_feedback_fails():
    freq = np.logspace(1, 9, 321)
    with pytest.raises(m.MeasureError):
        m.unity_crossing(freq, -true_loop(freq), "reversed")


def test_loop_that_never_crosses_fails():
    freq = np.logspace(1, 5, 41)
    with pytest.raises(m.MeasureError):
        m.unity_crossing(freq, true_loop(freq), "short sweep")


def test_common_mode_loop_from_closed_gain():
    freq = np.logspace(3, 9, 121)
    loop = true_loop(freq)
    closed = loop / (1 + loop)
    assert np.allclose(m.common_mode_loop(closed), loop)


def write_state(path, freq, gm, cm_gm):
    (v_injected, i_injected), (v_node, i_node) = probe_runs(freq, gm=gm)
    loop = true_loop(freq, gm=cm_gm)
    closed = loop / (1 + loop)
    columns = [freq]
    for value in (v_injected, i_injected, v_node, i_node, closed):
        columns += [value.real, value.imag]
    write(path, m.STABILITY_COLUMNS, columns)


@pytest.mark.parametrize("test_gms", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_stability_entry_takes_worse_test_state_in_either_order(tmp_path, capsys, test_gms):
    freq = np.logspace(1, 9, 321)
    gms = {1: 1e-3, 2: 1e-3, 3: test_gms[0], 4: test_gms[1], 5: 8e-3}
    for state, gm in gms.items():
        write_state(tmp_path / f"stability_{state}", freq, gm, gm)
    m.stability(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    worse = m.unity_crossing(freq, true_loop(freq, gm=4e-3), "worse")[1]
    better = m.unity_crossing(freq, true_loop(freq, gm=1e-3), "better")[1]
    assert worse < better - 5
    assert float(figures["pm_test_deg"]) == pytest.approx(worse, abs=0.01)
    assert float(figures["pm_cm_deg"]) == pytest.approx(worse, abs=0.01)
    assert float(figures["pm_settled_deg"]) == pytest.approx(better, abs=0.01)


def test_stability_entry_fails_on_a_missing_state(tmp_path):
    freq = np.logspace(1, 9, 321)
    for state in (1, 2, 3, 5):
        write_state(tmp_path / f"stability_{state}", freq, 1e-3, 1e-3)
    with pytest.raises(m.MeasureError):
        m.stability(tmp_path)


def allowed_states(folder, freq):
    for state in (1, 2, 3, 4):
        write_state(folder / f"stability_{state}", freq, 1e-3, 1e-3)


def test_never_allowed_state_without_margin_leaves_the_allowed_margins(tmp_path, capsys):
    freq = np.logspace(1, 9, 321)
    allowed_states(tmp_path, freq)
    write_state(tmp_path / "stability_5", freq, -1e-3, 1e-3)   # positive feedback, as R1's fault can give
    m.stability(tmp_path)
    lines = capsys.readouterr().out.strip().splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["pm_settled_deg"]) == pytest.approx(
        m.unity_crossing(freq, true_loop(freq), "known")[1], abs=0.01)
    assert "pm_test_reset_deg" not in figures
    assert any(line.startswith("note: no margin of state 5") and "not negative feedback" in line for line in lines)


def test_never_allowed_state_skipped_by_the_deck_is_noted(tmp_path, capsys):
    freq = np.logspace(1, 9, 321)
    allowed_states(tmp_path, freq)
    (tmp_path / "stability_5.skipped").write_text("state 5 settles with the output common mode 0.3 V\n")
    m.stability(tmp_path)
    out = capsys.readouterr().out
    assert "note: no margin of state 5 (reset with the pads, never allowed): state 5 settles" in out
    assert "pm_reset_deg = " in out


def test_never_allowed_state_missing_without_a_record_fails(tmp_path):
    allowed_states(tmp_path, np.logspace(1, 9, 321))
    with pytest.raises(m.MeasureError):
        m.stability(tmp_path)


def test_an_allowed_state_without_margin_still_fails(tmp_path):
    freq = np.logspace(1, 9, 321)
    allowed_states(tmp_path, freq)
    write_state(tmp_path / "stability_4", freq, -1e-3, 1e-3)
    write_state(tmp_path / "stability_5", freq, 1e-3, 1e-3)
    with pytest.raises(m.MeasureError):
        m.stability(tmp_path)


def test_common_mode_start_may_turn_over():
    freq = np.logspace(1, 9, 321)
    loop = true_loop(freq)
    turned = np.where(freq < 1e3, -abs(loop), loop)
    assert m.unity_crossing(freq, turned, "cm", check_start=False)[1] == pytest.approx(
        m.unity_crossing(freq, loop, "plain")[1])
    with pytest.raises(m.MeasureError):
        m.unity_crossing(freq, turned, "cm")


def test_committed_fm0_stimulus_matches_its_generator(tmp_path):
    fresh = tmp_path / "fm0_640k.inc"
    fm0.write_include(fresh, fm0.PATTERN_640K)
    committed = Path(__file__).resolve().parent / "cases" / "fm0_640k.inc"
    assert fresh.read_text() == committed.read_text()
