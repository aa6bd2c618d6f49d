Hold switch level for the model, hold and en high with the loop filter as load

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CONTROLS THROUGH KIT BUFFERS
* hold and en stand for the logic's outputs
vhold hold_in 0 {vdd}
ven en_in 0 {vdd}
xbufhold hold hold_in vdd vss sg13g2_buf_1
xbufen en en_in vdd vss sg13g2_buf_1

* DEVICES UNDER TEST
xhold hold en vctrl vc1 vdd vss hold_switch
xlf vctrl vc1 vss loop_filter

.control
set num_threads=1
op
let hold_vctrl_v = v(vctrl)
let hold_vc1_v = v(vc1)
print hold_vctrl_v hold_vc1_v
.endc
.end
