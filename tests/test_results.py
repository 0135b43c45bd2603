# ------------------------------------------------------------------------------------------------
# test_results.py  Results table generator
# ------------------------------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

PICOSKEW = str(ROOT / "signoff" / "picoskew.toml")
FINE = str(ROOT / "signoff" / "fine.toml")


def run_folder(tmp_path, values, report=None, name="run"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    if report:
        shutil.copy(CASES / report, folder / "report.json")
    return folder


def rows_of(lines):
    """{row name: [cells]} of the markdown lines below the header."""
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = cells
    return found


def picoskew_rows(tmp_path, values):
    return rows_of(results.table([(PICOSKEW, run_folder(tmp_path, values))], "CI of abc1234"))


# ================================================================================================
# Known answers
# ================================================================================================

@pytest.mark.parametrize("values", ["results_values.csv", "results_values_swapped.csv"])
def test_worst_in_both_orders(tmp_path, values):
    rows = picoskew_rows(tmp_path, values)

    # a lower limit picks the least, an upper limit the greatest
    assert rows["range_short"][1:7] == ["≥ 10 %", "11.34 %", "ss", "11.34 … 46.25", "met", "schematic"]
    assert rows["static_error"][1:6] == ["≤ 20 ps", "**21.5 ps**", "ss, 600 MHz", "0.32 … 21.5", "**not met**"]

    # both ends of a 3 sigma row, the worst by its distance outside
    assert rows["seg1_mismatch"][1] == "−15 … 15 ps, mean ± 3σ of 20 samples"
    assert rows["seg1_mismatch"][2:6] == ["**−18.24 ps**", "tt, 3sigma of 20 samples", "−18.24 … 13.03", "**not met**"]
    assert rows["seg1_mismatch"][6] == "schematic, kit mismatch models"
    assert rows["range_short"][7] == "CI of abc1234"


def test_stretch_and_count_rows(tmp_path):
    rows = picoskew_rows(tmp_path, "results_values.csv")
    assert rows["static_error_10ps"][1] == "≤ 10 ps (stretch)"
    assert rows["static_error_10ps"][5] == "not met (stretch)"
    assert rows["lock"][1:6] == ["≥ 1", "**0**", "ss, 600 MHz", "0 … 1", "**not met**"]


def test_rows_without_values_are_not_met(tmp_path):
    rows = picoskew_rows(tmp_path, "results_values.csv")
    assert rows["ripple"][2] == "not measured"
    assert rows["ripple"][5] == "**not met**"

    # every row of the specification and of the project's own is listed once
    assert {"range_short", "fine_area", "handover_glitch", "rise_fall", "logic_power"} <= set(rows)
    names = [spec["name"] for spec in results.load_config(PICOSKEW)["spec"]]
    assert list(rows) == list(dict.fromkeys(names))
    assert rows["fine_area"][5] == "not measured (stretch)"


def test_sources_follow_the_bench():
    spec = {"name": "fine_step", "figure": "model.fine_step_tdc", "max": 1}
    assert results.source_text(spec, "configured") == "model on schematic block runs"
    assert results.source_text(spec, "layout") == "model on extracted layout block runs"
    assert results.source_text({"figure": "fine.area_um2"}, "layout") == "drawn layout"


def test_layout_checks(tmp_path):
    folder = run_folder(tmp_path, "results_fine_values.csv", "results_fine_report.json")
    rows = rows_of(results.table([(FINE, folder)], "CI of abc1234"))
    assert list(rows)[-2:] == ["drc", "lvs"]
    assert rows["ab_balance"][1:6] == ["≤ 2 %", "**3.1 %**", "ss", "0.331 … 3.1", "**not met**"]
    assert rows["ab_balance"][6] == "extracted layout"
    assert rows["fine_area"][2] == "13,725 µm²"
    assert rows["fine_area"][5] == "measured"
    assert rows["drc"][5] == "met"
    assert rows["lvs"][5] == "**not met**"


def test_numbers():
    assert results.number(13724.9328) == "13,725"
    assert results.number(-0.87) == "−0.87"
    assert results.number(0.0312) == "0.0312"
    assert results.number(119.45) == "119.5"
    assert results.number(0) == "0"
    assert results.where_text("ff fclk_mhz=400") == "ff, 400 MHz"


# ================================================================================================
# Missing or garbled inputs
# ================================================================================================

def test_missing_file(tmp_path):
    with pytest.raises(results.ResultsError, match="no such file"):
        results.table([(PICOSKEW, tmp_path / "nothing")], "x")
    assert results.main([f"{PICOSKEW}={tmp_path / 'nothing'}", "--run", "x"]) == 1


def test_missing_column(tmp_path):
    with pytest.raises(results.ResultsError, match="no column netlist"):
        picoskew_rows(tmp_path, "results_values_no_netlist.csv")


def test_garbled_value(tmp_path):
    with pytest.raises(results.ResultsError, match="not a number"):
        picoskew_rows(tmp_path, "results_values_garbled.csv")


def test_unknown_row(tmp_path):
    with pytest.raises(results.ResultsError, match="range_shrt"):
        picoskew_rows(tmp_path, "results_values_unknown_row.csv")


def test_missing_layout_check(tmp_path):
    folder = run_folder(tmp_path, "results_fine_values.csv", "results_fine_report_no_lvs.json")
    with pytest.raises(results.ResultsError, match="no lvs check"):
        results.table([(FINE, folder)], "x")
    bare = run_folder(tmp_path, "results_fine_values.csv", name="bare")
    with pytest.raises(results.ResultsError, match="report.json: no such file"):
        results.table([(FINE, bare)], "x")


def test_missing_configuration(tmp_path):
    with pytest.raises(results.ResultsError, match="no such configuration"):
        results.table([(str(tmp_path / "none.toml"), tmp_path)], "x")


def test_shared_row_taken_where_measured(tmp_path):
    picoskew = run_folder(tmp_path, "results_values.csv", name="picoskew")
    fine = run_folder(tmp_path, "results_fine_values.csv", "results_fine_report.json", name="fine")
    lines = results.table([(PICOSKEW, picoskew), (FINE, fine)], "x")
    rows = rows_of(lines)
    assert [line.split("|")[1].strip() for line in lines].count("fine_area") == 1
    assert rows["fine_area"][2] == "13,725 µm²"


# ================================================================================================
# Corner table and its place in a document
# ================================================================================================

def corner_rows(tmp_path, values, report=None):
    folder = run_folder(tmp_path, values, report)
    configs = [(PICOSKEW, folder)] + ([(FINE, run_folder(tmp_path, "results_fine_values.csv", report, "fine"))] if report else [])
    return rows_of(results.corner_table(configs, "CI of abc1234"))


def test_corner_table(tmp_path):
    lines = results.corner_table([(PICOSKEW, run_folder(tmp_path, "results_values_clocks.csv"))], "x")
    assert lines[0] == "| row | figure | limit | tt | ss | ff | status | source | run |"
    rows = rows_of(lines)

    # 400 MHz before 600 MHz whatever the file's order, the figure outside its limit in bold
    assert rows["static_error"][1] == "loop.static_error_ps, 400 / 600 MHz"
    assert rows["static_error"][3:7] == ["0.32 / 2.34", "**24.45** / 1.84", "2.81 / 0.01", "**not met**"]
    assert rows["seg1_mismatch"][3:6] == ["**−18.24** … 13.03", "", ""]
    assert rows["ripple"][3] == "not measured"
    assert rows["line_runts"][1] == "line.runts, 600 MHz"


def test_corner_table_layout_rows(tmp_path):
    rows = corner_rows(tmp_path, "results_values_clocks.csv", "results_fine_report.json")
    assert rows["ab_balance"][3:7] == ["0.331", "**3.1**", "0.361", "**not met**"]
    assert rows["fine_area"][3] == "13,725 µm²"
    assert rows["lvs"][6] == "**not met**"


def test_into_replaces_the_table(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("# title\n\nText.\n\n" + "\n".join(results.HEADER) + "\n| old | row |\n\nAfter.\n")
    folder = run_folder(tmp_path, "results_values.csv")
    assert results.main([f"{PICOSKEW}={folder}", "--run", "CI", "--into", str(document)]) == 0
    text = document.read_text()
    assert "| old | row |" not in text
    assert text.startswith("# title\n\nText.\n\n| row | limit |")
    assert text.endswith("| CI |\n\nAfter.\n")
    assert "| range_short | ≥ 10 % | 11.34 % |" in text


def test_into_needs_one_table(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("# title\n\nNo table.\n")
    folder = run_folder(tmp_path, "results_values.csv")
    assert results.main([f"{PICOSKEW}={folder}", "--run", "CI", "--into", str(document)]) == 1
    assert document.read_text() == "# title\n\nNo table.\n"
