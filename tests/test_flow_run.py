import importlib.util
import re
from importlib.machinery import SourceFileLoader
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

loader = SourceFileLoader("flow_run", str(ROOT / "flow" / "run"))
spec = importlib.util.spec_from_loader("flow_run", loader)
flow = importlib.util.module_from_spec(spec)
loader.exec_module(flow)

# marker layout as the detailed router writes it
MARKERS = """\
violation type: Short
\tsrcs: net:_074_ net:_087_
\tbbox = (42.9400, 15.0600) - (43.0800, 15.5400) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_011_ net:_138_
\tbbox = (41.1000, 23.2200) - (41.2400, 23.3600) on Layer met1
violation type: Recheck
\tsrcs: net:_135_
\tbbox = (40.1000, 20.2200) - (40.2400, 20.3600) on Layer met2
"""


def report(setup, hold):
    return f"Design area 1675 um^2 46% utilization.\nworst slack max {setup}\nworst slack min {hold}\n"


def test_slacks_keep_their_sign_and_kind():
    assert flow.worst_slacks(report("13.5722", "-0.0421")) == (13.5722, -0.0421)
    assert flow.worst_slacks(report("-2.5", "0.3")) == (-2.5, 0.3)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 13.5\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack min 0.2\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report("13.5", "abc"))
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


def test_untimed_design_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report("INF", "0.2"))
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report("13.5", "-inf"))


def test_slack_printed_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report("13.5", "0.2") + "worst slack min 0.1\n")


def test_worst_corner_is_the_lower_in_either_order():
    assert flow.worst([0.2751, -0.1552]) == -0.1552
    assert flow.worst([-0.1552, 0.2751]) == -0.1552
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_antenna_count():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 7 pin violations.\n"
    assert flow.antenna_violations(text) == 3
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0001] Found 7 pin violations.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text + text)


def test_drc_markers_are_counted(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(MARKERS)
    assert flow.drc_violations(path) == 3
    path.write_text("")
    assert flow.drc_violations(path) == 0


def test_missing_or_garbled_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(tmp_path / "5_route_drc.rpt")
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("\x00\x13 truncated\n")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(path)


def test_constraints_hold_the_clock_and_derate():
    text = flow.SDC.read_text()
    assert re.search(r"^set clk_period 20\.0$", text, re.M)
    assert re.search(r"^create_clock -name clk -period \$clk_period \[get_ports clk\]$", text, re.M)
    assert re.search(r"^set_timing_derate -early 0\.95$", text, re.M)
    assert re.search(r"^set_timing_derate -late 1\.05$", text, re.M)


def test_each_corner_has_its_own_liberty_and_rc():
    slow, fast = flow.CORNERS["slow"], flow.CORNERS["fast"]
    assert slow[0].name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert fast[0].name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert ".max." in slow[1].name and ".min." in fast[1].name
    config = (ROOT / "flow" / "config.mk").read_text()
    assert slow[0].name in config and fast[0].name in config
