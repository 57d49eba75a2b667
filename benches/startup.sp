* ostrimref start-up from a 10 us supply ramp
.include ../spice/ostrimref.spice
.include codes.spice

.param code={code_nominal}

* supply ramp and trim pins, following it
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdd_pin 1
.include trim_pins.spice

xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref

.include load.spice

* the trim range as node voltages, so the control block can read it
vrange_low range_low 0 {trim_range_low}
vrange_high range_high 0 {trim_range_high}

.control
save v(vref) v(range_low) v(range_high)
* A 10 ns maximum step through the whole run: at 0.1 us and more the steps hid a
* limit cycle of the start-up leg with the core. Halving it changes nothing.
tran 10n 300u 0 10n
let vref_final_v = v(vref)[length(v(vref)) - 1]
let vref_peak_v = maximum(v(vref))
let vref_overshoot_pct = 100 * (vref_peak_v / vref_final_v - 1)
let outside = abs(v(vref) - vref_final_v) - 0.01 * vref_final_v
meas tran settled_s when outside=0 cross=last
print vref_final_v vref_peak_v vref_overshoot_pct
* A macro that settles where the trim cannot reach has no start-up time, so the row fails.
if vref_final_v > v(range_low)[0] and vref_final_v < v(range_high)[0]
  let startup_us = settled_s * 1e6
  print startup_us
else
  echo "final VREF outside the trim range, no start-up time printed"
end
.endc
.end
