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
the rate of the one before. That is a change of rtl/calib.sv, and it has
not been made.
