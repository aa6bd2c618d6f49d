# Band steps out of order after the first layout

The first drawn core ran its four DAC tracks (d0 to d3) and a vco_unit
track side by side at 0.5 um pitch under the whole row of units, about
68 um long. Extracted, d0 coupled 10.8 fF into vco_unit. In vco_bands on
the extracted core (benches/vco_core_bands.sp, `signoff run
signoff/vco_core.toml` started at 08:20 UTC on 2026-12-25) every even code read
low, by 6 MHz at band 2 up to 27 MHz at band 14 on the fast corner. Bands
9 and 10 came out in the wrong order, and overlap_min fell to -0.13 against
at least 0.25. The schematic in the same bench gave 0.65.

Every even code is entered by turning bit 0 off. The off switch lets d0
fall through its unit at about 0.1 V/ns, and 10.8 fF then draws about 1 uA
from the 2.8 uA that sets the unit gates, for longer than the 12 ns that a
slot settles. The odd codes, which turn bit 0 on, pull d0 up through the
switch within a nanosecond and read close to the schematic.

Fix: the vco_unit track is gone. The DAC diode's drain joins the unit gate
bus beside it, and the pull-down and the pin reach the bus by a Metal3
line. d0 to vco_unit is now 0.9 fF, and the same run started at 08:25 UTC gave
ordered bands with overlap_min 0.51 to 0.64.

The same pass moved the en and enb tracks 0.8 um away from the ring track
(0.3 um before) and took the r5 return on Metal4 out from under the
capacitor plates, which are the ring nodes. The wiring on the ring nodes
fell from 7.0 to 13.5 fF to 5.4 to 11.0 fF (extracted netlist, node totals).
