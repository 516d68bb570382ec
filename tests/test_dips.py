import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import dips  # noqa: E402
import signoff_tables as t  # noqa: E402

CONFIG = ROOT / "tests" / "cases" / "dips" / "config.toml"
CORNERS = ["ss_cold", "ff_hot"]
LEVELS = [0.0, 0.9]
LENGTHS = [1e-6, 10e-6]

# corner, level, length text, common-mode error (mV), swing (mV), kick (V)
RUNS = [
    ("ss_cold", "0.0", "1e-06", -3.1, 2.0, 0.07),
    ("ss_cold", "0.0", "1e-05", -253.75, 1049.5, 1.44),
    ("ss_cold", "0.9", "1e-06", 0.5, 0.4, 0.06),
    ("ss_cold", "0.9", "1e-05", 25.0, 3.0, 0.08),     # past the limit upwards, kick idle
    ("ff_hot", "0.0", "1e-06", 1.0, 0.5, 0.31),       # error within, kick just past its limit
    ("ff_hot", "0.0", "1e-05", -57.05, 1667.8, 1.72),
    ("ff_hot", "0.9", "1e-06", 0.2, 0.1, 0.08),
    ("ff_hot", "0.9", "1e-05", -19.9, 0.3, 0.09),     # just within
]


def write_run(spec, corner, level, length, error, swing, kick, release="10.15", extra="", after="20u"):
    folder = spec / f"{corner}_dip_level_{level}_dip_length_{length}"
    folder.mkdir(parents=True)
    # the deck's own values first, then signoff's, as signoff writes run.sp
    (folder / "run.sp").write_text(
        f"deck\n.param t_dip = 12u\n.param dip_level = 0\n.param dip_length = 10u\n.param t_after = {after}\n.param dip_edge = 0.5u\n"
        f".param vdd=1.62\n.param dip_level={level}\n.param dip_length={length}\n")
    (folder / "run.log").write_text(
        f"release2_us = {release}\ncm_error_dip_mv = {error}\nswing_dip_mv = {swing}\nkick_late_v = {kick}\n{extra}")
    return folder


def runs_folder(tmp_path, runs=RUNS):
    spec = tmp_path / "spec" / "dip"
    for run in runs:
        write_run(spec, *run)
    return spec


def read(spec):
    return dips.read_runs(spec, CORNERS, LEVELS, LENGTHS)


def test_limits_come_from_the_start_up_rows():
    config = t.load_config(CONFIG)
    assert dips.row_max(config, "startup", "mV") == 20
    assert dips.row_max(config, "kick_off", "V") == 0.3
    with pytest.raises(t.ReportError):
        dips.row_max(config, "kick_off", "mV")
    with pytest.raises(t.ReportError):
        dips.row_max(config, "dead_start", "mV")


def test_known_runs_and_verdicts(tmp_path):
    found = read(runs_folder(tmp_path))
    assert len(found) == 8
    deep = found[("ss_cold", 0.0, 10e-6)]
    assert (deep.error_mv, deep.swing_mv, deep.kick_v) == (-253.75, 1049.5, 1.44)
    verdict = {key: run.recovered(20, 0.3) for key, run in found.items()}
    assert verdict[("ss_cold", 0.0, 1e-6)]
    assert not verdict[("ss_cold", 0.0, 10e-6)]
    assert not verdict[("ss_cold", 0.9, 10e-6)]    # +25 mV
    assert not verdict[("ff_hot", 0.0, 1e-6)]      # kick 0.31 V
    assert verdict[("ff_hot", 0.9, 10e-6)]         # -19.9 mV


def test_the_boundary_is_the_highest_level_not_recovered(tmp_path):
    found = read(runs_folder(tmp_path))
    bounds = dips.limits(found, CORNERS, LEVELS, LENGTHS, 20, 0.3)
    assert bounds[("ss_cold", 10e-6)] == (0.9, True)
    assert bounds[("ss_cold", 1e-6)] == (None, False)
    assert bounds[("ff_hot", 10e-6)] == (0.0, True)
    assert bounds[("ff_hot", 1e-6)] == (0.0, True)


def test_a_recovery_below_a_failure_is_told_in_either_order(tmp_path):
    high_fails = [("ss_cold", "0.0", "1e-06", 1.0, 1.0, 0.05), ("ss_cold", "0.9", "1e-06", 40.0, 1.0, 0.05)]
    low_fails = [("ss_cold", "0.0", "1e-06", 40.0, 1.0, 0.05), ("ss_cold", "0.9", "1e-06", 1.0, 1.0, 0.05)]
    for name, cases, expected in (("high", high_fails, (0.9, False)), ("low", low_fails, (0.0, True))):
        found = dips.read_runs(runs_folder(tmp_path / name, cases), ["ss_cold"], LEVELS, [1e-6])
        assert dips.limits(found, ["ss_cold"], LEVELS, [1e-6], 20, 0.3)[("ss_cold", 1e-6)] == expected


def test_table_names_each_verdict(tmp_path):
    found = read(runs_folder(tmp_path))
    text = dips.table(found, CORNERS, LEVELS, LENGTHS, 20, 0.3)
    assert "| 0 | recovered: -3.1 mV, swing 2 mV, kick 0.07 V | rst_n: -254 mV, swing 1.05e+03 mV, kick 1.4 V |" in text
    assert "- 10 us: not recovered at 0.9 V and at every lower level" in text
    assert "- 1 us: recovered at every level swept" in text
    assert "the run ends 20 us after the supply is back" in text
    assert "falls to the level in 0.5 us" in text


def test_main_writes_the_table(tmp_path):
    spec = runs_folder(tmp_path)
    out = tmp_path / "table.md"
    dips.main([str(out), "--runs", str(spec), "--corners", "ss_cold,ff_hot", "--levels", "0,0.9",
               "--lengths", "1u,10u", "--config", str(CONFIG)])
    assert "## ff_hot" in out.read_text()


@pytest.mark.parametrize("change", ["missing_point", "extra_point", "garbled", "missing_figure", "late_release",
                                    "unknown_corner", "no_runs", "twice", "other_end"])
def test_a_missing_or_garbled_run_fails(tmp_path, change):
    runs = list(RUNS)
    if change == "missing_point":
        runs = runs[1:]
    spec = runs_folder(tmp_path, runs) if change != "no_runs" else tmp_path / "none"
    if change == "extra_point":
        write_run(spec, "ss_cold", "0.5", "1e-06", 1.0, 1.0, 0.05)
    elif change == "garbled":
        (spec / "ss_cold_dip_level_0.0_dip_length_1e-06" / "run.log").write_text("cm_error_dip_mv = -3.1x\n")
    elif change == "missing_figure":
        log = spec / "ff_hot_dip_level_0.9_dip_length_1e-05" / "run.log"
        log.write_text(log.read_text().replace("kick_late_v", "kick_other"))
    elif change == "late_release":
        write_run(tmp_path / "late", "ss_cold", "0.0", "1e-06", 1.0, 1.0, 0.05, release="12.5")
        spec = tmp_path / "late"
        with pytest.raises(t.ReportError):
            dips.read_runs(spec, ["ss_cold"], [0.0], [1e-6])
        return
    elif change == "unknown_corner":
        write_run(spec, "tt", "0.0", "1e-06", 1.0, 1.0, 0.05)
    elif change == "other_end":
        (spec / "ff_hot_dip_level_0.0_dip_length_1e-06").rename(tmp_path / "moved")
        write_run(spec, "ff_hot", "0.0", "1e-06", 1.0, 0.5, 0.31, after="30u")
    elif change == "twice":
        write_run(spec, "ss_cold", "0", "1u", 1.0, 1.0, 0.05)
    with pytest.raises(t.ReportError):
        read(spec)
    with pytest.raises(SystemExit):
        dips.main([str(tmp_path / "table.md"), "--runs", str(spec), "--corners", "ss_cold,ff_hot",
                   "--levels", "0,0.9", "--lengths", "1u,10u", "--config", str(CONFIG)])
