Temperature changed inside one run, read on a diode and a resistor

vsupply vdd 0 {vdd}
idiode 0 diode 1u
xdiode diode diode 0 0 sg13_lv_nmos w=1u l=1u ; vco_bands' probe diode
vmeas vdd rtop 0
xres rtop 0 0 rppd w=0.5u l=20u ; about 11 kohm, a second device whose value temperature moves
btemp tcircuit 0 v=temper
rtemp tcircuit 0 1meg

.control
set num_threads=1

* CORNER
tran 1n 10n
let vgs = v(diode)[5]
let ires = i(vmeas)[5]
let temp_read = v(tcircuit)[5]
setplot const
let vgs_corner_mv = 1e3*tran1.vgs
let ires_corner_ua = 1e6*tran1.ires
let temp_corner_c = tran1.temp_read

* 85 C WITHOUT RESET
option temp=85
tran 1n 10n
let vgs = v(diode)[5]
let ires = i(vmeas)[5]
let temp_read = v(tcircuit)[5]
setplot const
let vgs_hot_mv = 1e3*tran2.vgs
let ires_hot_ua = 1e6*tran2.ires
let temp_hot_c = tran2.temp_read

* RESET
* reset drops the option, so the models return to the corner's temperature.
reset
tran 1n 10n
let vgs = v(diode)[5]
let temp_read = v(tcircuit)[5]
setplot const
let vgs_reset_mv = 1e3*tran3.vgs
let temp_reset_c = tran3.temp_read

print vgs_corner_mv vgs_hot_mv vgs_reset_mv
print ires_corner_ua ires_hot_ua
print temp_corner_c temp_hot_c temp_reset_c
.endc
.end
