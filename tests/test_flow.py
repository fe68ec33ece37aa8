import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))

import ctrl_flow  # noqa: E402
from ctrl_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
FIXTURES = ROOT / "tests" / "fixtures" / "flow"

SLACK = """check_setup begin
check_setup end
endpoints = 55
setup_ns = {setup}
hold_ns = {hold}
"""

# the parts of a KLayout report database that the flow reads, in the form its DRC run writes
DRC_ITEM = """  <item>
   <category>'{rule}'</category>
   <cell>ctrl</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>polygon: (0,0;0,105.51;105.51,105.51;105.51,0)</value>
   </values>
  </item>
"""


def drc_report(rules):
    items = "".join(DRC_ITEM.format(rule=rule) for rule in rules)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>ctrl</top-cell>\n'
            f' <items>\n{items} </items>\n</report-database>\n')

# routing and antenna reports

def test_route_violations_known_answer():
    assert ctrl_flow.route_violations((CASES / "route_drc.rpt").read_text()) == 2


def test_empty_route_report_is_clean():
    assert ctrl_flow.route_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        ctrl_flow.route_violations("violation type: Short\nsegmentation fault\n")


def test_antennas_from_the_last_check():
    assert ctrl_flow.antenna_violations((CASES / "antennas.log").read_text()) == 3


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 0 net violations.\n"])
def test_antenna_count_missing_fails(text):
    with pytest.raises(FlowError):
        ctrl_flow.antenna_violations(text)

# KLayout DRC

def test_drc_items_counted():
    assert ctrl_flow.drc_violations(drc_report(["AFil.g/g1", "AFil.g2/g3", "GFil.g"])) == 3
    assert ctrl_flow.drc_violations(drc_report([])) == 0


def test_truncated_drc_report_fails():
    text = drc_report(["AFil.g/g1", "AFil.g2/g3", "GFil.g"])
    with pytest.raises(FlowError):
        ctrl_flow.drc_violations(text[:len(text) // 2])

# slack

def test_slack_known_answer():
    assert ctrl_flow.corner_slack((FIXTURES / "slack_fast.log").read_text()) == (28.6431, 0.077, 0.077)


@pytest.mark.parametrize("setup, hold, worst", [(2.5, 0.3, 0.3), (-0.4, 0.3, -0.4), (0.3, -1.2, -1.2)])
def test_slack_takes_the_worse_check(setup, hold, worst):
    assert ctrl_flow.corner_slack(SLACK.format(setup=setup, hold=hold))[2] == worst


@pytest.mark.parametrize("text", [
    "",
    SLACK.format(setup="nan", hold="0.1"),
    SLACK.format(setup="x", hold="0.1"),
    SLACK.format(setup="1e+30", hold="0.1"),
    SLACK.format(setup="1.0", hold="0.1").replace("hold_ns = 0.1\n", ""),
    SLACK.format(setup="1.0", hold="0.1") + "hold_ns = 0.2\n",
    SLACK.format(setup="1.0", hold="0.1").replace("check_setup end", "Warning: There are 3 unclocked register/latch pins.\ncheck_setup end"),
    SLACK.format(setup="1.0", hold="0.1").replace("check_setup begin\n", ""),
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        ctrl_flow.corner_slack(text)

# the placed netlist against the given one

GIVEN = {"_100_": "sg13g2_dfrbpq_1", "_101_": "sg13g2_nand2_1", "_102_": "sg13g2_buf_1", "_103_": "sg13g2_tiehi"}


def test_placed_netlist_keeps_every_logic_cell():
    placed = {"_100_": "sg13g2_dfrbpq_1", "_101_": "sg13g2_nand2_2", "hold1": "sg13g2_dlygate4sd3_1",
              "input1": "sg13g2_buf_1", "clkbuf_0_clk": "sg13g2_buf_4", "clkload0": "sg13g2_inv_1"}
    assert ctrl_flow.compare_netlists(GIVEN, placed) == ([], [])


def test_placed_netlist_lost_or_changed_cell():
    assert ctrl_flow.compare_netlists(GIVEN, {"_100_": "sg13g2_dfrbpq_1"}) == (["_101_"], [])
    assert ctrl_flow.compare_netlists(GIVEN, {"_100_": "sg13g2_dfrbpq_1", "_101_": "sg13g2_nor2_1"}) == (["_101_"], [])


def test_placed_netlist_added_logic():
    placed = dict(GIVEN, split1="sg13g2_nand2_1", clone2="sg13g2_inv_1")
    assert ctrl_flow.compare_netlists(GIVEN, placed) == ([], ["clone2", "split1"])


def test_instances_read_from_verilog():
    text = "module ctrl(clk);\n  sg13g2_nand2_1 _101_ (\n    .A(a),\n  );\n sg13g2_buf_4 clkbuf_0_clk (.A(clk));\n"
    assert ctrl_flow.instances(text) == {"_101_": "sg13g2_nand2_1", "clkbuf_0_clk": "sg13g2_buf_4"}
