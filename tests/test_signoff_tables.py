import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import signoff_tables as t  # noqa: E402

CASES = ROOT / "tests" / "cases" / "signoff"


def config():
    return t.load_config("tests/cases/signoff/main.toml", ROOT)


def rows_of(*benches):
    return [row for row in config()["spec"] if t.bench_of(row) in benches]


# CONFIGURATIONS

def test_included_file_adds_its_keys_and_rows():
    found = config()
    assert found["kind"] == "models"
    assert [corner["name"] for corner in found["corner"]] == ["tt", "ss_cold"]
    assert [row["name"] for row in found["spec"]] == [
        "dead_cm", "residual", "hf_corner", "offset", "supply_current", "model_agreement"]
    assert "include" not in found


def test_key_set_in_two_files_fails():
    with pytest.raises(t.ReportError):
        t.merge({"kind": "models"}, {"kind": "analog"}, "limits.toml")


def test_missing_configuration_fails():
    with pytest.raises(t.ReportError):
        t.load_config("tests/cases/signoff/absent.toml", ROOT)


def test_toml_text_reads_back():
    document = {
        "kind": "models",
        "spice": {"options": "reltol=1e-4", "init": ['set x = "a\\b"', "tab\there"]},
        "corner": [{"name": "sf_162_m40", "vdd": 1.62, "temp": -40, "params": {"vddio": 3.0}}],
        "spec": [{"name": "a", "max": 1e-05, "stretch": True, "at": {"vdd": [1.62, 1.98]}, "about": "x | y\x7f"}],
    }
    assert tomllib.loads(t.toml_text(document)) == document


def test_limit_text_and_margin():
    row = {"name": "offset", "min": -10.0, "max": 10.0}
    assert t.limit_text(row) == "at least -10, at most 10"
    assert t.margin(4.0, row) == pytest.approx(6.0)
    assert t.margin(-12.0, row) == pytest.approx(-2.0)
    assert t.margin(0.4, {"max": 1.0}) == pytest.approx(0.6)
    assert t.margin(1.2, {"max": 1.0}) == pytest.approx(-0.2)
    assert t.margin(1.2, {"min": 1.5}) == pytest.approx(-0.3)


# VALUES.CSV

def test_values_read_with_quoted_where():
    values = t.read_values(CASES / "values.csv")
    assert len(values) == 8
    assert values[0] == t.Value("residual", "tt sample 1", 0.451105, "mV")
    assert values[-1].where == "tt, 3sigma of 3 samples"
    assert values[-1].value == pytest.approx(4.0197399)


def test_values_header_only_holds_none():
    assert t.read_values(CASES / "values_header_only.csv") == []


@pytest.mark.parametrize("name", ["values_no_value_column.csv", "values_unparsed.csv", "values_short_line.csv",
                                  "values_not_finite.csv", "values_empty.csv", "absent.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(t.ReportError):
        t.read_values(CASES / name)


# TABLE.MD

def test_table_read_with_escaped_bar():
    lines = t.read_table(CASES / "table.md")
    assert [line.word for line in lines] == ["met", "met", "met", "not measured"]
    assert lines[0] == t.Line("Input-referred residual", "at most 1", "0.47299", "mV", "ss_cold sample 1",
                              "met on the schematic")
    assert lines[3].label == "Common mode from the dead state | 20 us after power-up"


@pytest.mark.parametrize("name", ["table_unknown_status.md", "table_wrong_header.md", "table_short_line.md",
                                  "table_empty.md", "absent.md"])
def test_garbled_table_fails(name):
    with pytest.raises(t.ReportError):
        t.read_table(CASES / name)


def test_stretch_and_missed_statuses():
    assert t.STATUS.fullmatch("missed on the schematic (stretch)")[1] == "missed"
    assert t.STATUS.fullmatch("not measured")[1] == "not measured"
    assert not t.STATUS.fullmatch("met, mostly")


# WORST

def values(*numbers):
    return [t.Value("row", f"tt sample {k}", number, "mV") for k, number in enumerate(numbers, start=1)]


def test_worst_of_a_maximum_is_the_largest_in_either_order():
    row = {"name": "residual", "max": 1.0}
    assert t.worst(values(0.2, 0.7), row).value == 0.7
    assert t.worst(values(0.7, 0.2), row).value == 0.7


def test_worst_of_a_minimum_is_the_smallest_in_either_order():
    row = {"name": "pm", "min": 50.0}
    assert t.worst(values(62.0, 55.0), row).value == 55.0
    assert t.worst(values(55.0, 62.0), row).value == 55.0


def test_worst_of_a_band_is_nearest_its_edge_in_either_order():
    row = {"name": "offset", "min": -10.0, "max": 10.0}
    assert t.worst(values(-9.0, 4.0), row).value == -9.0
    assert t.worst(values(4.0, -9.0), row).value == -9.0


def test_worst_of_nothing_fails():
    with pytest.raises(t.ReportError):
        t.worst([], {"name": "residual", "max": 1.0})


# RESULTS

def test_results_join_table_and_values():
    found = t.results(t.read_values(CASES / "values.csv"), t.read_table(CASES / "table.md"), config()["spec"])
    by_name = {result.row: result for result in found}
    assert by_name["residual"].value == pytest.approx(0.472988)
    assert by_name["residual"].where == "ss_cold sample 1"
    assert by_name["residual"].count == 4
    assert by_name["hf_corner"].value == pytest.approx(1.94217)
    assert by_name["offset"].value == pytest.approx(4.0197399)
    assert by_name["dead_cm"].value is None
    assert by_name["dead_cm"].status == "not measured"


def test_results_refuse_a_worst_that_the_table_does_not_state():
    lines = t.read_table(CASES / "table.md")
    lines[1] = t.Line("hf_corner", "at least 1.5", "2.5761", "MHz", "tt", "met on the schematic")
    with pytest.raises(t.ReportError):
        t.results(t.read_values(CASES / "values.csv"), lines, config()["spec"])


def test_results_refuse_values_of_a_row_not_measured():
    lines = t.read_table(CASES / "table.md")
    extra = t.Value("dead_cm", "tt", 3.0, "mV")
    with pytest.raises(t.ReportError):
        t.results(t.read_values(CASES / "values.csv") + [extra], lines, config()["spec"])


def test_results_refuse_a_met_row_without_values():
    with pytest.raises(t.ReportError):
        t.results(t.read_values(CASES / "values_header_only.csv"), t.read_table(CASES / "table.md"), config()["spec"])


def test_results_refuse_a_line_of_no_known_row():
    with pytest.raises(t.ReportError):
        t.results(t.read_values(CASES / "values.csv"), t.read_table(CASES / "table.md"), rows_of("step", "ac"))


def test_printed_faults():
    text = ("step sf_162_m40 mismatch: 1 of 2 runs failed: ngspice stopped; see x/run.log\n"
            "row residual, not measured: 1 of 2 runs gave no value: at sf_162_m40 sample 2, time-out\n"
            "row hf_corner, met on the schematic: 2.5 MHz (at least 1.5) at tt\n")
    assert t.printed_faults(text) == {"residual": "1 of 2 runs gave no value: at sf_162_m40 sample 2, time-out"}
