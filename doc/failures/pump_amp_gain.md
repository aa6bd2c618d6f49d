# Pump amplifier with too little loop gain

The first pump_amp used input pairs of L = 0.5 um and loads of L = 1 um. Its
unity-gain loop, loaded by the charge pump's dump branch at N = 20, had only
18 to 23 dB of gain at typical, because the 16 pump units on the dump node
take most of the output resistance. The dump node then sat up to 33 mV from
vctrl at 0.85 V.

Fix: the pairs went to L = 1 um and the loads to L = 2 um, at the same
current. The loop gain rose by about 2 dB only, and the error at 0.85 V
stays near 35 mV at typical and 48 mV at the fast corner. The steering
switches see that step when a pulse starts. By estimate (about 10 fF on each
source node times 48 mV) this moves about 0.5 fC a cycle, which was not
simulated on its own. This is left open for the polished pump, which needs a
cascoded dump branch or a second gain stage.
