* ostrimref VREF through a brown-out from 3.6 V
.include ../spice/ostrimref.spice
.include codes.spice

.param code={code_nominal}

* dip from {vdd} to {dip} V for 20 us, 1 us fall at 150 us, 1 us return at 171 us
.param dip=1.5
vsupply vsup 0 pwl(0 0 10u {vdd} 150u {vdd} 151u {dip} 171u {dip} 172u {vdd})
rsupply vsup vdd_pin 1
.include trim_pins.spice

xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref

.include load.spice

vrange_low range_low 0 {trim_range_low}
vrange_high range_high 0 {trim_range_high}

.control
save v(vref) v(range_low) v(range_high)
* 10 ns through every edge, as in the start-up bench
tran 10n 300u 0 10n

meas tran before avg v(vref) from=140u to=150u
meas tran final avg v(vref) from=290u to=300u
meas tran peak max v(vref) from=150u to=300u

* recovery: the last time after the return at which VREF lies outside 1% of final
let outside = abs(v(vref) - final) - 0.01 * final
let after_return = time gt 172u
let last_outside_s = vecmax((outside gt 0) * after_return * time)
let brownout_recover_us = 0
if last_outside_s > 0
  let brownout_recover_us = (last_outside_s - 172u) * 1e6
end

print before final peak

* A part that does not come back into the trim range has no recovery to judge.
if before > v(range_low)[0] and before < v(range_high)[0] and final > v(range_low)[0] and final < v(range_high)[0]
  let brownout_peak_pct = 100 * (peak / final - 1)
  print brownout_peak_pct brownout_recover_us
else
  echo "VREF outside the trim range before or after the dip, no brown-out figures printed"
end
.endc
.end
