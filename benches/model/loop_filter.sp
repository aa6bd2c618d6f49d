Loop filter admittance for the model, an AC run at a list of frequencies

* SUPPLY
vground vss 0 0

* DEVICE UNDER TEST
* Driven at mid-rail, where the loop holds vctrl, so the kit's voltage
* coefficients act as they do at lock
vdrive vctrl 0 dc {vdd/2} ac 1
xlf vctrl vc1 vss loop_filter

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* FREQUENCIES
* filter_freq comes from the calling deck. The current from vctrl into
* vdrive is minus the filter's admittance at 1 V.
let nfreq = length(filter_freq)
let k = 0
while k lt nfreq
  let f = filter_freq[k]
  ac lin 1 $&f $&f
  let admittance_re = -real(i(vdrive))
  let admittance_im = -imag(i(vdrive))
  wrdata loop_filter_{$&k}.dat admittance_re admittance_im
  let k = k + 1
end
.endc
.end
