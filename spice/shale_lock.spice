* Shale-lock macro, leaf blocks and the calibration logic
* Benches include spice/calib.spice beside this file.
.subckt shale_lock ref en n0 n1 n2 n3 n4 ibias clk_out lock band0 band1 band2 band3 vdd vss

* REFERENCE PATH
xref ref refsq vdd vss ref_buffer

* BIAS
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd vss bias

* CALIBRATION LOGIC
xcal refsq logic_clk en n0 n1 n2 n3 n4 band0 band1 band2 band3 hold pfd_en div_rst_n
+ nd0 nd1 nd2 nd3 nd4 lock vdd vss calib

* VCO AND OUTPUT
xvco vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd vss vco_core
xout vco_out clk_out div_clk logic_clk vdd vss out_buffer

* FEEDBACK
xdiv div_clk div_rst_n nd0 nd1 nd2 nd3 nd4 fb vdd vss divider
xpfd refsq fb pfd_en up upb dn dnb vdd vss pfd

* PUMP AND FILTER
xcp up upb dn dnb nd0 nd1 nd2 nd3 nd4 icp_up icp_dn vctrl dump vdd vss charge_pump
xamp vctrl dump dump iamp vdd vss pump_amp
xlf vctrl vc1 vss loop_filter
xhold hold en vctrl vc1 vdd vss hold_switch

* WIRE LOAD ESTIMATES
cwire_band0 band0 vss 5f ; logic to the DAC switches and the pin
cwire_band1 band1 vss 5f
cwire_band2 band2 vss 5f
cwire_band3 band3 vss 5f
cwire_nd0 nd0 vss 8f ; logic to the divider and the pump
cwire_nd1 nd1 vss 8f
cwire_nd2 nd2 vss 8f
cwire_nd3 nd3 vss 8f
cwire_nd4 nd4 vss 8f
cwire_hold hold vss 5f
cwire_pfd_en pfd_en vss 5f
cwire_div_rst_n div_rst_n vss 8f ; six reset pins
cwire_refsq refsq vss 5f
cwire_logic_clk logic_clk vss 5f
cwire_vc1 vc1 vss 10f ; filter capacitors sit apart from the pump
.ends
