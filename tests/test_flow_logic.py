import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import activity  # noqa: E402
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


# ACTIVITY ANNOTATION

ANNOTATED_LOG = """\
Annotated 2859 pin activities.
vcd          2859
unannotated     0
Group                    Internal    Switching      Leakage        Total
"""

PARTLY_ANNOTATED_LOG = """\
Annotated 10 pin activities.
vcd            10
unannotated   390
"""


def test_share_of_full_annotation():
    assert logic_flow.annotated_share(ANNOTATED_LOG) == pytest.approx(1.0)


def test_share_of_partial_annotation():
    assert logic_flow.annotated_share(PARTLY_ANNOTATED_LOG) == pytest.approx(0.025)


def test_share_without_vcd_fails():
    with pytest.raises(FlowError):
        logic_flow.annotated_share("unannotated  2859\n")
    with pytest.raises(FlowError):
        logic_flow.annotated_share("Annotated 0 pin activities.\nunannotated  2859\n")


def test_share_disagreeing_counts_fails():
    with pytest.raises(FlowError):
        logic_flow.annotated_share(ANNOTATED_LOG.replace("vcd          2859", "vcd          2858"))


# SDF FOR ICARUS
# An excerpt of OpenSTA's write_sdf -include_typ output.

SDF = """\
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "calib")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "calib")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT output14/X hold (0.0003:0.0003:0.0003) (0.0003:0.0003:0.0003))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_a21oi_1")
  (INSTANCE _0712_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1165:0.1179:0.1193) (0.0912:0.0934:0.0956))
    (IOPATH B1 Y (0.0954:0.0972:0.0990) (0.0514:0.0537:0.0561))
    (COND (A1 == 1'b0 && A2 == 1'b0)
     (IOPATH B1 Y (0.0670:0.0686:0.0703) (0.0507:0.0530:0.0553)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE band\\[0\\]\\$_DFFE_PP0P_)
  (DELAY
   (ABSOLUTE
    (IOPATH RESET_B Q () (0.0000:0.0000:0.0000))
    (IOPATH CLK Q (0.2126:0.2126:0.2126) (0.2021:0.2021:0.2021))
   )
  )
  (TIMINGCHECK
    (WIDTH (negedge RESET_B) (0.4097:0.4097:0.4097))
    (SETUP (posedge D) (posedge CLK) (0.1197:0.1275:0.1352))
  )
 )
)
"""


def test_sdf_keeps_unconditional_paths():
    text = activity.icarus_sdf(SDF)
    assert text.count("(IOPATH") == 4
    assert "(IOPATH B1 Y (0.0954:0.0972:0.0990)" in text
    assert "(INSTANCE band\\[0\\]\\$_DFFE_PP0P_)" in text


def test_sdf_drops_what_icarus_rejects():
    text = activity.icarus_sdf(SDF)
    for word in ("VOLTAGE", "TEMPERATURE", "INTERCONNECT", "COND", "TIMINGCHECK", "SETUP", '(CELLTYPE "calib")'):
        assert word not in text
    assert '(DESIGN "calib")' in text


def test_sdf_stays_balanced():
    text = activity.icarus_sdf(SDF)
    assert activity.depth_change(text) == 0
    assert text.rstrip().endswith(")")
    assert text.count("(CELL\n") == 2


def test_sdf_truncated_fails():
    with pytest.raises(FlowError):
        activity.icarus_sdf(SDF[: SDF.index("(TIMINGCHECK")])


def test_sdf_without_paths_fails():
    with pytest.raises(FlowError):
        activity.icarus_sdf(SDF[: SDF.index(" (CELL\n  (CELLTYPE \"sg13g2_a21oi_1\")")] + ")\n")


def test_sdf_other_file_fails():
    with pytest.raises(FlowError):
        activity.icarus_sdf("module calib;\nendmodule\n")


# ACTIVITY SIMULATION LOG

SIMULATION_LOG = """\
lock_us = 9.7108 band = 6 n_div = 16
VCD info: dumpfile calib_locked.partial opened for output.
dump_ns = 1800.0 windows = 2
activity_tb.sv:101: $finish called at 11810790000 (1fs)
"""


def test_summary_reads_lock_and_span():
    summary = activity.run_summary(SIMULATION_LOG)
    assert summary["lock_us"] == pytest.approx(9.7108)
    assert summary["band"] == 6
    assert summary["dump_ns"] == pytest.approx(1800.0)
    assert summary["windows"] == 2


def test_summary_without_lock_fails():
    log = "FATAL: activity_tb.sv:77: activity_tb: no lock within 16000 ns of en\n"
    with pytest.raises(FlowError):
        activity.run_summary(log)


def test_summary_cut_short_fails():
    with pytest.raises(FlowError):
        activity.run_summary(SIMULATION_LOG.split("dump_ns")[0])


def test_summary_sdf_error_fails():
    with pytest.raises(FlowError):
        activity.run_summary("SDF ERROR: calib.sdf:12: Invalid/malformed delay type\n" + SIMULATION_LOG)


def test_summary_garbled_fails():
    with pytest.raises(FlowError):
        activity.run_summary(SIMULATION_LOG.replace("9.7108", "9.71.08"))


# N SAMPLING STRUCTURE
# Synthesised calib must take n into its first sampling stage alone, so that
# n_div and the sequencer see only registered samples.

@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    netlist = folder / "calib.json"
    script = f"read_slang {ROOT / 'rtl' / 'calib.sv'} --top calib; synth -top calib; write_json {netlist}"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads(netlist.read_text())["modules"]["calib"]


def pin_loads(module, bit):
    """(cell type, input port, output bits) of every cell input on one net bit."""
    loads = []
    for cell in module["cells"].values():
        for port, bits in cell["connections"].items():
            if cell["port_directions"].get(port) == "input" and bit in bits:
                outputs = [b for name, bs in cell["connections"].items()
                           if cell["port_directions"].get(name) == "output" for b in bs]
                loads.append((cell["type"], port, outputs))
    return loads


def test_n_reaches_only_its_first_stage(synthesised):
    pins = synthesised["ports"]["n"]["bits"]
    assert len(pins) == 5
    for index, bit in enumerate(pins):
        loads = pin_loads(synthesised, bit)
        assert len(loads) == 1, f"n[{index}] drives {len(loads)} cell inputs: {loads}"
        kind, port, outputs = loads[0]
        assert kind.startswith("$_DFF") and port == "D", f"n[{index}] drives {kind}.{port}"
        assert "n_meta" in synthesised["netnames"], "no n_meta register"
        assert outputs == [synthesised["netnames"]["n_meta"]["bits"][index]], \
            f"n[{index}] is not sampled into n_meta[{index}]"


def test_pin_loads_see_every_input():
    module = {"cells": {
        "flop": {"type": "$_DFF_PN0_", "port_directions": {"C": "input", "D": "input", "Q": "output"},
                 "connections": {"C": [2], "D": [5], "Q": [9]}},
        "gate": {"type": "$_AND_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
                 "connections": {"A": [9], "B": [5], "Y": [10]}},
    }}
    assert pin_loads(module, 5) == [("$_DFF_PN0_", "D", [9]), ("$_AND_", "B", [10])]
    assert pin_loads(module, 10) == []
