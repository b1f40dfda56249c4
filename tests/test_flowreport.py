# Flow report tests

import pytest

from centerstrobe import flowreport
from centerstrobe.flowreport import FlowReportError

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 201.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 15.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

ROUTE_REPORT = """violation type: Short
    srcs: net _0371_ net _0372_
    bbox = ( 40.3, 52.1 ) - ( 40.5, 52.3 ) on Layer Metal2
violation type: Metal Spacing
    srcs: net _0100_ PIN/VDD
    bbox = ( 12.0, 8.2 ) - ( 12.2, 8.4 ) on Layer Metal1
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC</description>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space</description></category>
  <category><name>M2.a</name><description>Min. Metal2 width</description></category>
 </categories>
 <cells><cell><name>pll_ctrl</name></cell></cells>
 <items>
  <item><category>'M1.b'</category><cell>pll_ctrl</cell><values><value>box: (0,0;1,1)</value></values></item>
  <item><category>'M1.b'</category><cell>pll_ctrl</cell><values><value>box: (2,0;3,1)</value></values></item>
  <item><category>M2.a</category><cell>pll_ctrl</cell><values><value>box: (4,0;5,1)</value></values></item>
 </items>
</report-database>
"""

TIMING = """Startpoint: reg_addr[1] (input port clocked by clk)
                                  0.42   slack (MET)
corner slow
worst setup slack 0.4162 ns
worst hold slack -0.0310 ns
"""

DESIGN = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.22e-03   9.50e-05   8.38e-08   1.32e-03  47.3%
Clock                  4.34e-04   2.35e-04   3.80e-08   6.69e-04  24.0%
----------------------------------------------------------------
Total                  1.97e-03   8.18e-04   2.72e-07   2.79e-03 100.0%
                          70.6%      29.4%       0.0%
cell_count 1456
area_um2 21440.8
"""


def test_route_violations_take_the_last_count():
    print("route log with three iterations")
    assert flowreport.route_violations(ROUTE_LOG) == 3
    assert flowreport.route_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0


def test_route_violations_need_the_finished_route():
    with pytest.raises(FlowReportError):
        flowreport.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(FlowReportError):
        flowreport.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowReportError):
        flowreport.route_violations("")


def test_route_violations_reject_a_garbled_count():
    for bad in ("= three.", "= -3.", "= 3.5.", "= ."):
        with pytest.raises(FlowReportError):
            flowreport.route_violations(ROUTE_LOG.replace("= 3.", bad))


def test_route_report_lists_each_violation():
    print("router's DRC report with two entries")
    assert flowreport.route_report_violations(ROUTE_REPORT) == 2
    assert flowreport.route_report_violations("") == 0
    with pytest.raises(FlowReportError):
        flowreport.route_report_violations(ROUTE_REPORT + "garbled line\n")


def test_drc_violations_by_rule():
    print("KLayout report with three markers under two rules")
    assert flowreport.drc_violations(LYRDB) == {"M1.b": 2, "M2.a": 1}
    clean = LYRDB.split("<items>")[0] + "<items>\n </items>\n</report-database>\n"
    assert flowreport.drc_violations(clean) == {}


def test_drc_violations_need_both_sections():
    start, end = LYRDB.index(" <items>"), LYRDB.index("</items>") + len("</items>")
    with pytest.raises(FlowReportError):
        flowreport.drc_violations(LYRDB[:start] + LYRDB[end:])
    start, end = LYRDB.index(" <categories>"), LYRDB.index("</categories>") + len("</categories>")
    with pytest.raises(FlowReportError):
        flowreport.drc_violations(LYRDB[:start] + LYRDB[end:])
    with pytest.raises(FlowReportError):
        flowreport.drc_violations(LYRDB.replace("<category><name>M2.a</name>", "<name>M2.a</name>")
                                  .replace("<category><name>M1.b</name>", "<name>M1.b</name>")
                                  .replace("</description></category>", "</description>"))


def test_drc_violations_reject_a_garbled_report():
    with pytest.raises(FlowReportError):
        flowreport.drc_violations(LYRDB[:400])
    with pytest.raises(FlowReportError):
        flowreport.drc_violations("<other-database><categories/><items/></other-database>")
    with pytest.raises(FlowReportError):
        flowreport.drc_violations(LYRDB.replace("<category>M2.a</category>", ""))


def test_timing_slacks_keep_their_signs():
    print("slow corner report, positive setup and negative hold")
    assert flowreport.timing_slacks(TIMING, "slow") == {"setup": 0.4162, "hold": -0.031}
    swapped = TIMING.replace("setup slack 0.4162", "setup slack X").replace("hold slack -0.0310", "hold slack 0.4162")
    swapped = swapped.replace("setup slack X", "setup slack -0.0310")
    assert flowreport.timing_slacks(swapped, "slow") == {"setup": -0.031, "hold": 0.4162}


def test_timing_slacks_need_the_corner_and_both_checks():
    with pytest.raises(FlowReportError):
        flowreport.timing_slacks(TIMING, "fast")
    with pytest.raises(FlowReportError):
        flowreport.timing_slacks(TIMING + "corner fast\n", "slow")
    for kind in ("setup", "hold"):
        text = "\n".join(line for line in TIMING.splitlines() if not line.startswith(f"worst {kind}"))
        with pytest.raises(FlowReportError):
            flowreport.timing_slacks(text, "slow")


def test_timing_slacks_reject_garbled_or_untimed_values():
    for bad in ("abc", "inf", "nan", "-inf"):
        with pytest.raises(FlowReportError):
            flowreport.timing_slacks(TIMING.replace("0.4162", bad), "slow")
    with pytest.raises(FlowReportError):
        flowreport.timing_slacks(TIMING + "worst hold slack 0.1 ns\n", "slow")
    with pytest.raises(FlowReportError):
        flowreport.timing_slacks(TIMING.replace("0.4162 ns", "0.4162 ps"), "slow")


def test_design_figures_and_power():
    print("design report of 1456 cells")
    assert flowreport.design_figures(DESIGN) == {"cell_count": 1456, "area_um2": 21440.8}
    assert flowreport.total_power_w(DESIGN) == pytest.approx(2.79e-3)


def test_design_figures_need_every_line():
    for name in ("cell_count", "area_um2"):
        text = "\n".join(line for line in DESIGN.splitlines() if not line.startswith(name))
        with pytest.raises(FlowReportError):
            flowreport.design_figures(text)
    with pytest.raises(FlowReportError):
        flowreport.design_figures(DESIGN.replace("cell_count 1456", "cell_count 14x6"))
    with pytest.raises(FlowReportError):
        flowreport.design_figures(DESIGN.replace("cell_count 1456", "cell_count 0"))
    with pytest.raises(FlowReportError):
        flowreport.total_power_w(DESIGN.replace("Total   ", "Sum     "))


def test_total_power_must_add_up():
    with pytest.raises(FlowReportError):
        flowreport.total_power_w(DESIGN.replace("2.79e-03 100.0%", "5.58e-03 100.0%"))
    with pytest.raises(FlowReportError):
        flowreport.total_power_w(DESIGN.replace("8.18e-04", "8.1B-04"))
