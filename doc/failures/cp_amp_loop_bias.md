# Pump loop bench with a shorted gate line

The first cp_amp_loop deck drove pump weight bit n2 from a source written
between n2 and a node named after the supply parameter, so the bit floated.
The enable gate of that group and its pull-up to vdd were then both on, and
they tied the PMOS unit gate line to vdd. The UP side carried no current,
the dump node fell to 42 mV and the loop had no unity-gain crossing. The
bench reported the missing crossing as an error instead of a figure.

Fix: the source is written from n2 to ground. With the real bias and the
pump at N = 20, the margin is 88 degrees at typical.
