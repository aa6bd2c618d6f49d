# Logic current at 160 MHz from simulated activity

The row supply_current adds the routed logic's current to the transistors'
(benches/pll_lock_post.py reads build/flow/logic_power.txt). The logic's
figure first came from OpenSTA's default switching activity, 376.71 uA at
160 MHz with typical Liberty, against about 290 uA for the transistors and
the specification's 600 uA for the sum. A figure resting on guessed
activity could not settle that row, so the flow now annotates the activity
of the locked loop.

## Activity

`make flow` builds the activity after ORFS (flow/activity.py):
- OpenSTA writes an SDF of the routed netlist with typical Liberty and the
  flow's SPEF.
- The SDF is cut down to the cells' unconditional IOPATH delays, because
  Icarus rejects COND entries, header triples with no typical value and the
  port hold inside an INTERCONNECT. The wire delays that go are a few ps,
  below the cell models' 10 ps precision.
- Icarus runs 6_final.v with the kit's cell models around the loop model
  (model/pll_analog.sv with tests/cases/logic_bench_params.txt) at N = 16,
  with en rising 10 ns before a reference edge (flow/activity_tb.sv).
- When lock rises, the testbench dumps the netlist and its cells' pins for
  two tracking windows (18 reference periods), then stops. It fails if lock
  does not rise within 16 us, falls during the dump or an output is unknown.

flow/timing.tcl reads the VCD with `read_vcd -scope activity_tb/logic_core`
before report_power, and logic_flow.py fails if less than 95% of the pins
are annotated. The netlist locked 9.7108 us after en in band 6. rtl/calib.sv
in the same testbench without delays locked at 9.7100 us in band 6. The
simulation takes under 1 s.

## Results

`flow/logic_flow.sh` on 2026-12-25, typical Liberty, 160 MHz:

| Flow | logic_idd_ua (annotated) | Default activity | Pins annotated | Setup | Hold | Violations |
|---|---|---|---|---|---|---|
| CTS_BUF_LIST buf_2 and buf_4 (6_final of 13:38, run 13:47) | 365.06 | 376.71 | 2859 of 2859 | 0.1967 ns | 0.0759 ns | 0 |
| CTS_BUF_LIST buf_2 alone (flow at 13:48, 154 s) | 348.15 | 360.25 | 2859 of 2859 | 0.2083 ns | 0.0969 ns | 0 |
| The same, through `signoff sim` of the logic_flow bench at 13:51 (flow 136 s) | 348.15 | 360.25 | 2859 of 2859 | 0.2083 ns | 0.0969 ns | 0 |

The annotated power of the buf_2 flow splits as follows:

| Group | Power |
|---|---|
| Sequential | 271.4 uW |
| Clock network | 89.1 uW |
| Combinational | 57.3 uW |
| Total | 417.8 uW |

## What dominates

The simulated activity took only about 3% off the default figure, because
the power does not come from data. The 22 VCO-domain flip-flops (the 9-bit
count, the 7-bit watchdog and the two 3-flop synchronisers) are clocked at
160 MHz without a break. Each draws 8.5 to 17 uW, about 236 uW in all,
nearly all of it internal power that is spent whether its output moves or
not. The VCO clock network (a root buffer, four leaf buffers and the 22
clock inverters that ORFS clones beside the negative-edge sinks) takes
76 uW of the 89 uW clock group. The 60 reference-domain flip-flops at
10 MHz add about 36 uW.

Restricting the clock tree to buf_2 cut the clock network from 108.7 to
89.1 uW with timing, hold and routing still met, and flow/config.mk keeps
it. No setting of the tree touches the flip-flops' own power, so the sum
with the transistors stays above 600 uA while the VCO domain holds 22
flip-flops at full rate. A ripple counter for the count and the watchdog
would clock only its first stage at 160 MHz and each later stage at half
the rate of the one before. We gated the clocks of the upper bits
instead (next section), which keeps every register on its edge and timed
by STA.

## Clock gating in the VCO domain

We took the clock off flip-flops that do not change, in the VCO domain
first. Every figure below comes from `flow/logic_flow.sh` on 2026-12-25
with typical Liberty at 160 MHz, and the end time of each run is given.
Every run annotated 100% of the pins and left no routing violation.

The low two bits of the count and of the watchdog still take every falling
VCO edge. The upper seven bits of the count and the upper five of the
watchdog are clocked through a latch (sg13g2_dlhq_1, open while vco is
high) and an OR gate, which synthesis maps to one sg13g2_nor2b_1. The
gate opens on the edges where the low bits carry, on the count's first
edge in a window and on the watchdog's reference edge, so the count, its
saturation at 511 and the watchdog's 64 cycles come out on the same edges
as before. OpenSTA infers the clock gating checks on both gates, so the
SDC only needed the new register names.

| Run (end) | Change | logic_idd_ua | Sequential | Clock | Combinational | Setup | Hold |
|---|---|---|---|---|---|---|---|
| Before (13:54) | | 348.15 | 271.4 uW | 89.1 uW | 57.3 uW | 0.2083 ns | 0.0969 ns |
| 1 (14:02, flow 210 s) | upper bits gated | 290.20 | 202.8 uW | 75.9 uW | 69.6 uW | 0.0000 ns | 0.0887 ns |
| 2 (14:06, flow 168 s) | enable without the saturation test | 289.15 | 204.5 uW | 78.3 uW | 64.2 uW | 0.2367 ns | 0.0814 ns |
| 3 (14:10, flow 185 s) | one shared clock inverter | 277.99 | 200.5 uW | 66.5 uW | 66.6 uW | 0.2087 ns | 0.0760 ns |
| 4 (14:17, flow 261 s) | count masked by the window | 274.75 | 202.7 uW | 81.2 uW | 45.8 uW | 0.3402 ns | 0.1115 ns |
| 5 (14:26, flow 248 s) | no CTS dummy loads | 270.76 | 202.7 uW | 76.4 uW | 45.9 uW | 0.2787 ns | 0.1069 ns |
| 6 (14:30, flow 182 s) | step counts gated | 253.13 | 192.6 uW | 71.2 uW | 39.9 uW | 0.2962 ns | 0.1054 ns |

Setup is the worst of the slow corner and hold the worst of the fast
corner. Run 6 is the flow as it stands. Its 303.8 uW split as follows:

| Group | Before | Run 6 |
|---|---|---|
| VCO flip-flops at full rate | 235.5 uW (22) | 117.9 uW (10) |
| Gated VCO flip-flops | | 33.5 uW (12) |
| Gate latches | | 15.7 uW (3) |
| Reference flip-flops | 35.9 uW | 25.6 uW |
| VCO clock network | 76.9 uW | 61.7 uW |
| Reference clock network | 12.2 uW | 7.5 uW |
| Other logic | 57.3 uW | 42.0 uW |

The gated flip-flops draw 2 to 4.5 uW each, against 8.5 to 17 uW at the
full rate. Each latch draws about 7.5 uW, close to a flip-flop, so gating
more than the two upper groups with latches of their own would gain little.

Notes on each step:
- Run 1 put the saturation test (count below 511) in the enable. The path
  from the gated count through that comparison reached the latch after it
  had opened, and the latch borrowed 0.21 ns, so the worst setup slack read
  0.0000 ns. Run 2 leaves saturation to the data path of the gated bits, and
  the enable arrives before the latch opens.
- The 22 clock inverters do not come from synthesis. Yosys folds an
  explicit inverted clock back into negative-edge flip-flops, even with
  `keep` on the net, and maps the domain with one inverter. cts.tcl then
  runs `repair_clock_inverters`, which clones it next to each flip-flop.
  With `set_dont_touch` on the inverter, CTS stopped with ODB-0370, because
  it moves the inverter's input. Run 3 skipped the cloning from a
  PRE_CTS_TCL hook and saved 11 uA, but CTS then builds no tree below the
  inverter, and it drove 10 flip-flops against the Liberty limit of 8
  (report_check_types, both corners). We dropped it, so the 10 full-rate
  flip-flops keep cloned inverters of about 1.3 uW each.
- The comparators of the reference domain (over, hit and both distances)
  and the loads of count_below and count_above took the count directly, so
  they toggled with count_low[0] at 80 MHz. Run 4 feeds them the count
  ANDed with the window being closed. Every read of the count comes a full
  reference period after the window closed, so the sequencer sees the same
  values.
- CTS added a dummy load of 3 uW on a leaf of the VCO tree. Run 5 passes
  `-dont_use_dummy_load` through CTS_ARGS, and hold is still met. A cluster
  diameter of 100 um for registers and gates (flow at 14:22) changed nothing
  and was not kept.
- count_below and count_above load at most once in a search step. Run 6
  clocks them through a latch (sg13g2_dllrq_1, open while ref is low) and an
  AND gate, which also removed their hold multiplexers.

The VCO tree still has seven sg13g2_buf_2 at the full rate, about 40 uW,
to drive two gates, two latches and ten inverters. CTS builds one H-tree
level even for two or three sinks, and we found no setting that removes it.

### Behaviour

`make model` and the three Icarus benches were run on each RTL step. The
logic bench printed `failures = 0` with the same output as before, the
reset test printed `unknown_bits = 0`, and the model sweep locked at every
N with the same lines as before:

| N | Lock time | vctrl | Band |
|---|---|---|---|
| 8 | 9.71 us | 0.49023 V | 1 |
| 9 | 9.71 us | 0.67924 V | 1 |
| 10 | 8.81 us | 0.56987 V | 2 |
| 11 | 9.71 us | 0.47445 V | 3 |
| 12 | 7.91 us | 0.64233 V | 3 |
| 13 | 9.71 us | 0.54827 V | 4 |
| 14 | 9.71 us | 0.70951 V | 4 |
| 15 | 7.91 us | 0.61427 V | 5 |
| 16 | 9.71 us | 0.52890 V | 6 |
| 17 | 7.91 us | 0.67266 V | 6 |
| 18 | 8.81 us | 0.59013 V | 7 |
| 19 | 9.71 us | 0.51223 V | 8 |
| 20 | 8.81 us | 0.64819 V | 8 |

The routed netlist of run 6 locked 9.7108 us after en in band 6 in the
activity testbench, against 9.7108 us before.
