# ------------------------------------------------------------------------------------------------
# test_flow.py  Flow bench: report figures and lock activity
# ------------------------------------------------------------------------------------------------

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "flow"))
import activity  # noqa: E402
import reports  # noqa: E402

LOG = (CASES / "flow_report.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


# ================================================================================================
# Report figures
# ================================================================================================

def test_known_answer():
    found = reports.figures(LOG, DRC)
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.05)
    assert found["route_violations"] == 5          # 3 DRC + 2 antenna nets
    assert found["power_mw"] == pytest.approx(1.234)


def test_worst_corner_either_way():
    swapped = LOG.replace(" slow ", " other ").replace(" fast ", " slow ").replace(" other ", " fast ")
    found = reports.figures(swapped, DRC)
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.05)


def test_clean_route():
    assert reports.figures(LOG.replace("antenna_nets 2", "antenna_nets 0"), "")["route_violations"] == 0


@pytest.mark.parametrize("line", ["flow: hold_slack_ns fast 0.0500", "flow: antenna_nets 2",
                                  "flow: power_w typ 1.234000e-03", "flow: setup_slack_ns slow -0.2500"])
def test_missing_line_fails(line):
    with pytest.raises(reports.ReportError):
        reports.figures(LOG.replace(line + "\n", ""), DRC)


@pytest.mark.parametrize("old, new", [("-0.2500", "-0.25ns"), ("1.234000e-03", "nan"), ("antenna_nets 2", "antenna_nets 2.5"),
                                      ("1.234000e-03", "0"), ("fast 0.0500", "fast 0.0500 ps"),
                                      ("flow: antenna_nets 2", "flow: antenna_nets 2\nflow: antenna_nets 0")])
def test_garbled_log_fails(old, new):
    with pytest.raises(reports.ReportError):
        reports.figures(LOG.replace(old, new), DRC)


def test_garbled_drc_fails():
    with pytest.raises(reports.ReportError):
        reports.figures(LOG, (CASES / "flow_route_drc_garbled.rpt").read_text())


def test_empty_log_fails():
    with pytest.raises(reports.ReportError):
        reports.figures("", DRC)


# ================================================================================================
# Lock activity
# ================================================================================================

def test_vcd_known_answer():
    counts, window = activity.read_vcd(CASES / "flow_lock_vcd.txt", "picoskew_ctrl")
    assert window == pytest.approx(100_000)
    assert counts["ck"] == (10, pytest.approx(50_000))
    # q counts 0 1 2 3 0 1: bit 0 toggles five times, bit 1 twice
    assert counts["q[0]"] == (5, pytest.approx(50_000))
    assert counts["q[1]"] == (2, pytest.approx(40_000))
    assert counts["u_seq.locked"] == (0, pytest.approx(100_000))
    assert "unrelated" not in counts and "WIDTH" not in counts


def test_register_activity():
    counts, window = activity.read_vcd(CASES / "flow_lock_vcd.txt", "picoskew_ctrl")
    netlist = (CASES / "flow_netlist.v").read_text()
    lines, mapped = activity.tcl(counts, window, netlist, min_mapped=0.5)
    assert mapped == (3, 6)
    found = {re.search(r"\{(.+)/Q\}", line).group(1): line for line in lines}
    assert set(found) == {r"q\[0\]$_DFF_PN0_", r"q\[1\]$_DFF_PN0_", "u_seq.locked$_DFFE_PN1P_"}
    assert found[r"q\[0\]$_DFF_PN0_"].endswith("-density 0.05 -duty 0.5000")
    assert found[r"q\[1\]$_DFF_PN0_"].endswith("-density 0.02 -duty 0.4000")
    assert found["u_seq.locked$_DFFE_PN1P_"].endswith("-density 0 -duty 1.0000")


def test_too_few_registers_mapped_fails():
    counts, window = activity.read_vcd(CASES / "flow_lock_vcd.txt", "picoskew_ctrl")
    with pytest.raises(activity.ActivityError):
        activity.tcl(counts, window, (CASES / "flow_netlist.v").read_text())


@pytest.mark.parametrize("name, top", [("flow_lock_garbled_vcd.txt", "picoskew_ctrl"), ("flow_lock_vcd.txt", "nothing"),
                                       ("flow_missing_vcd.txt", "picoskew_ctrl")])
def test_bad_vcd_fails(name, top):
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(CASES / name, top)
