# Pump amplifier with too little loop gain

The first pump_amp was a single stage, an NMOS and a PMOS five-transistor
pair sharing one output. Loaded by the charge pump's dump branch at N = 20,
whose output resistance is only about 125 kohm, it had 18 to 24 dB of loop
gain. The pump's own UP and DN difference at dump (up to 3.4 uA at the fast
corner) and the mirrors' systematic offset then left dump 35 mV below vctrl
at 0.85 V at typical and 37 mV at the fast corner. Longer pairs and loads
(L = 1 um and 2 um) gained only about 2 dB.

The error matters beyond the pump's compliance. While a pump is idle its
source nodes us and ds sit at dump, and when a pulse starts they move to
vctrl, so every cycle vctrl gives up about (C_us + C_ds) times the error.
At the fast corner that was about 2 fC a cycle, more than half of the static
phase offset (doc/failures/phase_offset_temperature.md).

Fix: pump_amp is now a two-stage amplifier.

- Both input pairs work into diodes and are summed at x through mirrors,
  so neither pair's drain sits at x. A PMOS pair draining into x starved at
  vctrl 0.35 V on the fast corner, and an NMOS pair draining into x starved
  at 0.85 V on the slow corner.
- A PMOS common-source stage with a 5 uA sink drives dump.
- Miller compensation with a 25 kohm rppd nulling resistor, and 0.5 pF on
  dump to hold it while a single pulse steers a pump current away.

The amplifier draws 14 uA besides the 4 uA iamp reference, against 12 uA
before.

| cp_amp_loop figure | tt | slow | fast |
|---|---|---|---|
| dump_error_mv (worst over vctrl 0.35 to 0.85 V), single stage | 34.5 | 36.7 | 37.3 |
| dump_error_mv, two-stage | 3.63 | 2.57 | 4.28 |
| phase_margin_deg, single stage | 88.2 | 86.7 | 90.6 |
| phase_margin_deg, two-stage | 72.7 | 77.5 | 67.1 |

The single-stage errors come from a DC sweep of the same load before
dump_error_mv was added to the bench. The remaining 2.5 to 4.3 mV changes little
with vctrl, so it is a systematic offset rather than a lack of gain, and the
loop gain is 53 to 63 dB.
