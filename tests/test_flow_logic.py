import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402

# TIMING

SLACK_REPORT = """\
worst slack max 0.1967
worst slack min -0.0759
Startpoint: count[0]$_DFFE_NN0P_
"""


def test_slacks_read_setup_and_hold():
    assert logic_flow.worst_slacks(SLACK_REPORT) == (0.1967, -0.0759)


def test_slacks_missing_hold_fails():
    with pytest.raises(FlowError):
        logic_flow.worst_slacks("worst slack max 0.1967\n")


def test_slacks_garbled_fails():
    with pytest.raises(FlowError):
        logic_flow.worst_slacks("worst slack max 0.19x7\nworst slack min 0.07\n")


def test_slacks_unconstrained_fails():
    with pytest.raises(FlowError):
        logic_flow.worst_slacks("worst slack max INF\nworst slack min INF\n")


def test_worst_corner_in_both_orders():
    slow = (0.20, 0.19)
    fast = (1.53, 0.08)
    assert logic_flow.worst_over_corners([slow, fast]) == (0.20, 0.08)
    assert logic_flow.worst_over_corners([fast, slow]) == (0.20, 0.08)


def test_negative_slack_is_worst():
    assert logic_flow.worst_over_corners([(0.3, 0.1), (-0.2, -0.05)]) == (-0.2, -0.05)
    assert logic_flow.worst_over_corners([(-0.2, -0.05), (0.3, 0.1)]) == (-0.2, -0.05)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        logic_flow.worst_over_corners([])


# ROUTING
# An excerpt of a detailed router report stopped after one iteration.

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_0010_ net:VSS
\tbbox = (106.9400, 26.3150) - (107.1400, 26.6050) on Layer Metal2
violation type: Short
\tsrcs: net:net132 net:clknet_4_4__leaf_ref_regs
\tbbox = (100.7000, 30.9800) - (100.9000, 31.1800) on Layer Metal3
violation type: Metal2.b
\tsrcs: net:_0379_ net:VSS
\tbbox = (107.4200, 109.5200) - (107.6200, 109.7650) on Layer Metal2
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def test_violations_counted_from_report():
    assert logic_flow.route_violations(DRC_REPORT, route_log(256, 3)) == 3


def test_clean_route_reads_zero():
    assert logic_flow.route_violations("", route_log(244, 91, 0)) == 0


def test_log_without_count_fails():
    with pytest.raises(FlowError):
        logic_flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_report_and_log_disagree_fails():
    with pytest.raises(FlowError):
        logic_flow.route_violations("", route_log(3))
    with pytest.raises(FlowError):
        logic_flow.route_violations(DRC_REPORT, route_log(3, 0))


# POWER

POWER_REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.512573e-04 9.657153e-06 3.976954e-08 2.609542e-04  57.7%
------------------------------------------------------------------------
Total                3.386788e-04 1.132318e-04 1.378272e-07 4.520484e-04 100.0%
"""


def test_power_reads_total_column():
    assert logic_flow.total_power_w(POWER_REPORT) == pytest.approx(4.520484e-04)


def test_current_at_nominal_supply():
    assert logic_flow.supply_current_ua(1.2e-4) == pytest.approx(100.0)


def test_power_missing_fails():
    with pytest.raises(FlowError):
        logic_flow.total_power_w(POWER_REPORT.replace("Total  ", "Sum    "))


def test_power_garbled_fails():
    with pytest.raises(FlowError):
        logic_flow.total_power_w(POWER_REPORT.replace("4.520484e-04", "4.52e-0x"))
