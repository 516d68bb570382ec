import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import arrival  # noqa: E402
import signoff_tables as t  # noqa: E402

CASES = ROOT / "tests" / "cases" / "arrival"
ROW = arrival.residual_row(t.load_config(CASES / "config.toml"), "residual")
CORNERS = ["tt", "ss_hot"]
STEPS = ["step_delay=0,2.4u,3.4u"]
RAMPS = ["step_edge=5u"]


def steps_copy(tmp_path, values=None):
    folder = tmp_path / "steps"
    shutil.copytree(CASES / "steps", folder)
    if values:
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    return folder


def sweep(folder, at=STEPS, corners=CORNERS):
    return arrival.read_sweep(arrival.Sweep.parse([str(folder)] + at), ROW, corners, 2)


def by_place(runs):
    return {(run.corner, run.point, run.sample): run for run in runs}


# NUMBERS AND DECKS

def test_spice_numbers_with_their_suffixes():
    assert arrival.spice_number("2.4u") == pytest.approx(2.4e-6)
    assert arrival.spice_number("-1.5u") == pytest.approx(-1.5e-6)
    assert arrival.spice_number("100n") == pytest.approx(1e-7)
    assert arrival.spice_number("1meg") == pytest.approx(1e6)
    assert arrival.spice_number("5us") == pytest.approx(5e-6)
    assert arrival.spice_number("0.0") == 0.0
    for text in ("", "u", "{t_cw + 1u}", "1.2.3"):
        with pytest.raises(t.ReportError):
            arrival.spice_number(text)


def test_run_takes_signoffs_parameter_over_the_decks():
    folder = CASES / "steps" / "spec" / "step" / "ss_hot_step_delay_3.4u_sample_2"
    assert arrival.step_timing(folder) == pytest.approx((18e-6, 3.4e-6, 100e-9))
    assert arrival.opening(folder) == pytest.approx(22.14114e-6)


# RUNS

def test_known_completions_and_status():
    runs = by_place(sweep(CASES / "steps") + sweep(CASES / "ramps", RAMPS))
    assert len(runs) == 16
    late = runs[("ss_hot", "step_delay=3.4u", 2)]
    assert late.completion - late.strobe == pytest.approx(3.5e-6)
    assert late.to_opening == pytest.approx(-0.64114e-6, abs=1e-12)
    assert (late.residual_mv, late.met) == (8.3, False)
    early = runs[("tt", "step_delay=0", 1)]
    assert early.to_opening == pytest.approx(-4.03862e-6, abs=1e-12)
    assert (early.residual_mv, early.met) == (0.0308944, True)
    ramp = runs[("tt", "step_edge=5u", 2)]
    assert (ramp.delay, ramp.edge) == pytest.approx((0.0, 5e-6))
    assert ramp.to_opening == pytest.approx(0.86138e-6, abs=1e-12)
    assert not ramp.met


def test_known_window_and_condition():
    runs = sweep(CASES / "steps") + sweep(CASES / "ramps", RAMPS)
    tt, ss_hot = arrival.windows(runs, CORNERS)
    assert tt.latest_met.to_opening == pytest.approx(-0.63862e-6, abs=1e-12)
    assert tt.earliest_miss.to_opening == pytest.approx(0.86138e-6, abs=1e-12)
    assert ss_hot.latest_met.to_opening == pytest.approx(-1.64113e-6, abs=1e-12)
    assert (ss_hot.earliest_miss.point, ss_hot.earliest_miss.sample) == ("step_delay=3.4u", 2)
    chosen = arrival.condition([tt, ss_hot])
    assert chosen.corner == "ss_hot"
    assert (chosen.latest_met.point, chosen.latest_met.sample) == ("step_delay=2.4u", 1)
    text = " ".join(arrival.condition_text([tt, ss_hot], 1.0, "mV"))
    assert "completed 1.641 us before the reset opens or earlier" in text
    assert "earliest miss completes 0.641 us before the reset opens (ss_hot sample 2, step_delay=3.4u, 8.3 mV)" in text


def test_swapped_order_gives_the_same_condition(tmp_path):
    reference = arrival.condition(arrival.windows(sweep(CASES / "steps"), CORNERS))
    runs = sweep(steps_copy(tmp_path, "swapped_values.csv"), corners=CORNERS[::-1])
    for corners in (CORNERS, CORNERS[::-1]):
        chosen = arrival.condition(arrival.windows(runs, corners))
        assert chosen.corner == "ss_hot"
        assert chosen.latest_met.to_opening == reference.latest_met.to_opening


def test_an_early_miss_ends_the_window_though_later_points_meet(tmp_path):
    runs = sweep(steps_copy(tmp_path, "miss_values.csv"))
    tt, ss_hot = arrival.windows(runs, CORNERS)
    assert tt.earliest_miss.residual_mv == 1.2
    assert tt.latest_met.point == "step_delay=0"
    chosen = arrival.condition([tt, ss_hot])
    assert chosen.corner == "tt"
    assert chosen.latest_met.to_opening == pytest.approx(-4.03862e-6, abs=1e-12)


def test_collapsed_outputs_miss_whatever_their_residual(tmp_path):
    folder = steps_copy(tmp_path)
    shutil.copy(CASES / "collapsed.log", folder / "spec" / "step" / "tt_step_delay_2.4u_sample_1" / "run.log")
    runs = by_place(sweep(folder))
    dead = runs[("tt", "step_delay=2.4u", 1)]
    assert (dead.residual_mv, dead.live, dead.met, dead.status) == (0.041, False, False, "missed, outputs collapsed")
    assert runs[("ss_hot", "step_delay=2.4u", 1)].live
    found = arrival.windows(list(runs.values()), CORNERS)
    assert arrival.condition(found).latest_met.to_opening == pytest.approx(-4.03862e-6, abs=1e-12)
    assert "(tt sample 1, step_delay=2.4u, outputs collapsed to 4.92e-06 V)" in arrival.condition_text(found, 1.0, "mV")[1]


def test_no_condition_when_a_corner_misses_first():
    runs = [arrival.Run("tt", 1, "step_delay=0", 18e-6, 0.0, 1e-7, 22.1e-6, 0.5, 1.0, 0.9, 1.8),
            arrival.Run("ss_hot", 1, "step_delay=0", 18e-6, 0.0, 1e-7, 22.1e-6, 1.5, 1.0, 0.81, 1.62)]
    found = arrival.windows(runs, CORNERS)
    assert arrival.condition(found) is None
    assert "gives no condition" in arrival.condition_text(found, 1.0, "mV")[0]


def test_table_marks_met_and_missed():
    runs = sweep(CASES / "steps")
    text = arrival.table_text(runs, arrival.windows(runs, CORNERS), CORNERS, [CASES / "steps"], 1.0, "mV")
    assert "| ss_hot | 2 | step_delay=3.4u | 3.400 | 0.100 | 3.500 | 4.141 | -0.641 | 8.3 | 0.8017 | missed |" in text
    assert "| tt | 1 | step_delay=0 | 0.000 | 0.100 | 0.100 | 4.139 | -4.039 | 0.03089 | 0.9043 | met |" in text
    assert "| ss_hot | -1.641 | -0.641 |" in text


# BROKEN INPUTS

def test_missing_values_file_fails(tmp_path):
    folder = steps_copy(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(t.ReportError, match="missing"):
        sweep(folder)


@pytest.mark.parametrize("values, message", [("garbled_values.csv", "not a number"),
                                             ("garbled_where_values.csv", "names no corner"),
                                             ("missing_point_values.csv", "missing point ss_hot step_delay=3.4u sample 2")])
def test_garbled_or_short_values_fail(tmp_path, values, message):
    with pytest.raises(t.ReportError, match=message):
        sweep(steps_copy(tmp_path, values))


def test_point_that_was_not_swept_fails():
    with pytest.raises(t.ReportError, match="was not swept"):
        sweep(CASES / "steps", ["step_delay=0,2.4u,3.3u"])
    with pytest.raises(t.ReportError, match="0 samples at ff_hot"):
        sweep(CASES / "steps", corners=CORNERS + ["ff_hot"])


def test_run_without_its_figure_fails(tmp_path):
    folder = steps_copy(tmp_path)
    run = folder / "spec" / "step" / "tt_step_delay_2.4u_sample_1"
    shutil.copy(CASES / "no_release.log", run / "run.log")
    with pytest.raises(t.ReportError, match="release2_us printed as nothing"):
        sweep(folder)


def test_missing_run_folder_fails(tmp_path):
    folder = steps_copy(tmp_path)
    shutil.rmtree(folder / "spec" / "step" / "ss_hot_step_delay_0.0_sample_2")
    with pytest.raises(t.ReportError, match="missing, the run of"):
        sweep(folder)


def test_run_of_another_point_fails(tmp_path):
    folder = steps_copy(tmp_path)
    runs = folder / "spec" / "step"
    shutil.copy(runs / "tt_step_delay_2.4u_sample_1" / "run.sp", runs / "tt_step_delay_3.4u_sample_1" / "run.sp")
    with pytest.raises(t.ReportError, match="not the 3.4e-06 of its where"):
        sweep(folder)


def test_row_must_be_an_upper_limit_of_the_step_bench():
    config = t.load_config(CASES / "config.toml")
    with pytest.raises(t.ReportError):
        arrival.residual_row(config, "offset")
    with pytest.raises(t.ReportError):
        arrival.residual_row(config, "absent")


def test_main_writes_the_table_and_fails_on_a_missing_point(tmp_path, monkeypatch):
    table = tmp_path / "table.md"
    argv = ["arrival.py", str(table), "--corners", "tt,ss_hot", "--samples", "2", "--config", str(CASES / "config.toml"),
            "--sweep", str(CASES / "steps")] + STEPS + ["--sweep", str(CASES / "ramps")] + RAMPS
    monkeypatch.setattr(sys, "argv", argv)
    arrival.main()
    assert "| ss_hot | 1 | step_edge=5u | 0.000 | 5.000 | 5.000 | 4.141 | 0.859 | 57.7 | 0.8121 | missed |" in table.read_text()
    table.unlink()
    monkeypatch.setattr(sys, "argv", [word.replace("step_edge=5u", "step_edge=3u,5u") for word in argv])
    with pytest.raises(SystemExit, match="missing point tt step_edge=3u sample 1"):
        arrival.main()
    assert not table.exists()
