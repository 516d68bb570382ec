import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossed as c  # noqa: E402
import signoff_tables as t  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossed"
CONFIG = t.load_config(CASES / "config.toml")


def read(crossing, bench):
    lines, _ = c.read_run(crossing, bench, CONFIG, CASES)
    return [(line.row, c.verdict(line), line.value, line.reason) for line in lines]


# CROSSINGS

def test_fifteen_crossings_inside_the_ranges():
    assert len(c.CROSSINGS) == 15
    assert len({crossing.name for crossing in c.CROSSINGS}) == 15
    for crossing in c.CROSSINGS:
        assert crossing.process in ("ss", "ff", "sf", "fs")
        assert crossing.vdd in (1.62, 1.98)
        assert crossing.temp in (-40, 85)
        assert crossing.passives in ("low", "high")


def test_crossings_by_group():
    groups = {}
    for crossing in c.CROSSINGS:
        key = (crossing.process, crossing.vdd, crossing.passives)
        groups[key] = groups.get(key, 0) + 1
    assert groups == {
        ("sf", 1.62, "high"): 2, ("sf", 1.98, "low"): 2, ("fs", 1.62, "high"): 2, ("fs", 1.98, "low"): 2,
        ("ff", 1.62, "low"): 1, ("ss", 1.98, "high"): 2, ("ss", 1.62, "low"): 2, ("ff", 1.98, "high"): 2}


def test_crossing_corner_sets_res_and_cap_together():
    corner = c.Crossing("sf_162_m40", "sf", 1.62, -40, "high").corner()
    assert corner == {"name": "sf_162_m40", "process": "sf", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}


# CONFIGURATIONS

def main_config():
    return t.load_config("tests/cases/signoff/main.toml", ROOT)


def test_rows_lose_their_corners_and_typical_rows_stay_out():
    rows = c.crossing_rows(main_config())
    assert [row["name"] for row in rows] == ["dead_cm", "residual", "hf_corner"]
    residual = rows[1]
    assert "corners" not in residual and residual["samples"] == 3


def test_crossing_config_holds_one_corner_and_reads_back():
    crossing = c.CROSSINGS[0]
    document = c.crossing_config(main_config(), crossing, minutes=12)
    assert document["corner"] == [crossing.corner()]
    assert document["kind"] == "models" and document["models"] == {"no_liberty": "an analog channel"}
    assert [entry["minutes"] for entry in document["bench"]] == [12.0, 12.0]
    assert tomllib.loads(t.toml_text(document)) == document
    assert "minutes" not in c.crossing_config(main_config(), crossing)["bench"][0]


def test_unknown_key_of_the_main_configuration_fails():
    config = main_config() | {"frozen": {"reason": "x"}}
    with pytest.raises(t.ReportError):
        c.crossing_config(config, c.CROSSINGS[0])


def test_only_sampled_benches_take_samples():
    step = c.command("sf_162_m40", "step", CONFIG, 2, Path("build/crossed"))
    assert step[-2:] == ["--samples", "2"] and "-j" in step
    assert "--samples" not in c.command("sf_162_m40", "ac", CONFIG, 2, Path("build/crossed"))


# READING THE RUNS

def test_sampled_row_takes_its_worst_sample():
    assert read("ff_198_85_rc_high", "step") == [("residual", "met", 0.43877, "")]
    lines, _ = c.read_run("ff_198_85_rc_high", "step", CONFIG, CASES)
    assert lines[0].where == "ff_198_85_rc_high sample 1" and lines[0].count == 2


def test_met_rows_of_a_bench():
    found = read("sf_162_m40", "stability")
    assert [(row, verdict) for row, verdict, _, _ in found] == [
        ("pm_reset", "met"), ("pm_settled", "met"), ("pm_cm", "met"), ("pm_test", "met")]
    assert found[0][2] == pytest.approx(91.2167, rel=1e-4)


def test_missed_row_stays_missed():
    assert read("sf_162_85", "ac") == [("lf_corner", "missed", 5.3125, ""), ("hf_corner", "met", 2.1034, "")]


def test_row_not_measured_fails_with_signoff_reason():
    [(row, verdict, value, reason)] = read("sf_162_m40", "step")
    assert (row, verdict, value) == ("residual", "failed", None)
    assert "the measure release2 found nothing" in reason


def test_failed_post_script_fails_every_row():
    found = read("ff_198_85_rc_high", "stability")
    assert len(found) == 4
    assert all(verdict == "failed" and "does not cross unity" in reason for _, verdict, _, reason in found)


def test_crashed_run_fails_every_row_with_its_error():
    found = read("sf_198_85", "ac")
    assert [(row, verdict) for row, verdict, _, _ in found] == [("lf_corner", "failed"), ("hf_corner", "failed")]
    assert all("exit 2: SIGNOFF ERROR" in reason for _, _, _, reason in found)


def test_garbled_values_fail_and_never_pass():
    found = read("sf_198_m40", "ac")
    assert all(verdict == "failed" and "no column value" in reason for _, verdict, _, reason in found)


def test_nonzero_exit_with_every_row_met_adds_a_failure():
    found = read("fs_162_m40", "ac")
    assert [verdict for _, verdict, _, _ in found] == ["met", "met", "failed"]
    assert "exited 1" in found[-1][3]


def test_run_without_record_fails():
    found = read("fs_162_85", "ac")
    assert [verdict for _, verdict, _, _ in found] == ["failed", "failed"]
    assert all("no record" in reason for _, _, _, reason in found)


def test_bench_without_rows_shows_what_it_printed():
    [(row, verdict, value, reason)] = read("fs_198_85", "deadstart")
    assert (row, verdict, value) == ("", "no row", None)
    assert "cm_error_dead_mv=0.7051" in reason


def test_table_lists_every_run_and_its_time():
    pairs = [("sf_162_m40", "step"), ("sf_162_m40", "stability"), ("fs_198_85", "deadstart")]
    lines, records = {}, {}
    for pair in pairs:
        lines[pair], records[pair] = c.read_run(*pair, CONFIG, CASES)
    crossings = [crossing for crossing in c.CROSSINGS if crossing.name in ("sf_162_m40", "fs_198_85")]
    text = c.table_text(pairs, lines, records, crossings)
    body = [line for line in text.splitlines() if line.startswith("| sf_162_m40 |") or line.startswith("| fs_198_85 |")]
    assert "| sf_162_m40 | step | residual |  | mV |  | at most 1 | failed |" in text
    assert "| sf_162_m40 | stability | pm_reset | 91.217 | deg | sf_162_m40 | at least 50 | met on the schematic |" in text
    assert "| fs_198_85 | deadstart | (none) |" in text
    assert "| sf_162_m40 | step | 1 | 54 |" in text
    assert "step on 2 mismatch samples" in text
    assert len(body) == 2 + 1 + 4 + 1 + 3
