Shale-lock loop from the locked band and vctrl, N = 16
* The calibration logic is left out: its outputs are held at the values it
* leaves at lock and reach the blocks through kit buffers, as in the macro.
.csparam vddc = {vdd}
* Locked band and vctrl at typical, estimated from the vco_bands figures
* (band 8 at 181 MHz at 0.55 V, 11.5 MHz a step, 83 MHz/V)
.param band_code = 6
.param vctrl_start = 0.58

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE, 10 MHz through 50 ohm with 1 ns edges
vref refsrc 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rref refsrc ref 50

* BIAS, 10 uA with 5 Mohm of output resistance from its own supply
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
ribias bsup ibias 5meg

* LOGIC LEVELS THROUGH KIT BUFFERS
* en rises after the operating point, because a ring enabled at t = 0 starts
* from its balanced DC point and never oscillates. The pump's gate lines need
* about 0.4 us to settle from off by estimate (0.9 pF of unit gates from the
* 1 uA diode), so the loop closes after the sixth
* reference edge, as the logic closes it. A release within about 0.15 ns
* before the PFD's clock edge (at 510.6 ns) falls in its flops' recovery
* window, and a run released there stopped with a step too small.
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
vclose close_src 0 pwl(0 0 511.5n 0 511.52n {vdd})
vn0 n0_src 0 0
vn1 n1_src 0 0
vn2 n2_src 0 0
vn3 n3_src 0 0
vn4 n4_src 0 {vdd}
vb0 b0_src 0 {vdd*(band_code - 2*floor(band_code/2))}
vb1 b1_src 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb2 b2_src 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vb3 b3_src 0 {vdd*floor(band_code/8)}
vhold hold_src 0 0
xten en en_src vdd 0 sg13g2_buf_1
xtcl close close_src vdd 0 sg13g2_buf_1
xtn0 nd0 n0_src vdd 0 sg13g2_buf_1
xtn1 nd1 n1_src vdd 0 sg13g2_buf_1
xtn2 nd2 n2_src vdd 0 sg13g2_buf_1
xtn3 nd3 n3_src vdd 0 sg13g2_buf_1
xtn4 nd4 n4_src vdd 0 sg13g2_buf_1
xtb0 band0 b0_src vdd 0 sg13g2_buf_1
xtb1 band1 b1_src vdd 0 sg13g2_buf_1
xtb2 band2 b2_src vdd 0 sg13g2_buf_1
xtb3 band3 b3_src vdd 0 sg13g2_buf_1
xtho hold hold_src vdd 0 sg13g2_buf_1
xvrx logic_rx logic_clk vdd 0 sg13g2_buf_1
xrrx ref_rx refsq vdd 0 sg13g2_buf_1

* LOOP, CONNECTED AS IN spice/shale_lock.spice
xref ref refsq vdd 0 ref_buffer
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd 0 bias
xvco vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd 0 vco_core
xout vco_out clk_out div_clk logic_clk vdd 0 out_buffer
xdiv div_clk close nd0 nd1 nd2 nd3 nd4 fb vdd 0 divider
xpfd refsq fb close up upb dn dnb vdd 0 pfd
xcp up upb dn dnb nd0 nd1 nd2 nd3 nd4 icp_up icp_dn vctrl dump vdd 0 charge_pump
xamp vctrl dump dump iamp vdd 0 pump_amp
xlf vctrl vc1 0 loop_filter
xhold hold en vctrl vc1 vdd 0 hold_switch
cload clk_out 0 200f

.ic v(vctrl)={vctrl_start} v(vc1)={vctrl_start}

.control
set num_threads=1
* This deck keeps the configuration's reltol of 1e-4. At 1e-3 the closed
* loop stopped with a step too small within 0.2 us of closing.
save v(refsq) v(fb) v(vctrl)
tran 1n 3u
let ref = v(refsq)
let fb = v(fb)
let vctrl = v(vctrl)
set wr_singlescale
set wr_vecnames
wrdata pll_locked_window.txt ref fb vctrl
.endc
.end
