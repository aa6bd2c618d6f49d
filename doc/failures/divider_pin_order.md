# Divider flops wired with clock and data swapped

The first divider netlist connected its sg13g2_dfrbpq_1 instances in the
order Q D CLK RESET_B. The kit's order is Q CLK D RESET_B, so every flop was
clocked by its own next-state logic and the count never left zero. A block
run at 250 MHz showed no feedback edge at any corner.

Fix: the instances follow the kit's pin order. The same run then gave a
feedback period of 32 ns at N = 8 at the slow corner (ss, 1.08 V, -40 C),
and the first feedback edge N + 1 clock edges after reset is released.
