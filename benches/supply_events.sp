* ostrimref VREF through supply events while running
.include ../spice/ostrimref.spice
.include codes.spice

.param code={code_nominal}

* a step of {step} V up from {vdd} at 150 us and back down at 250 us
* Steps of 1 V take 1 us and the 3 V step takes 10 us.
.param step=1
.param edge={step > 2 ? 10u : 1u}

vsupply vsup 0 pwl(0 0 10u {vdd} 150u {vdd} {150u + edge} {vdd + step} 250u {vdd + step} {250u + edge} {vdd})
rsupply vsup vdd_pin 1
.include trim_pins.spice

xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref

.include load.spice

vrange_low range_low 0 {trim_range_low}
vrange_high range_high 0 {trim_range_high}

.control
save v(vref) v(range_low) v(range_high)
* 10 ns through every edge, as in the start-up bench
tran 10n 350u 0 10n

* values before each event and settled after it
meas tran before_up avg v(vref) from=140u to=150u
meas tran settled_up avg v(vref) from=240u to=250u
meas tran before_down avg v(vref) from=240u to=250u
meas tran settled_down avg v(vref) from=340u to=350u

* excursion from the value before, while the event and its recovery last
meas tran high_up max v(vref) from=150u to=250u
meas tran low_up min v(vref) from=150u to=250u
meas tran high_down max v(vref) from=250u to=350u
meas tran low_down min v(vref) from=250u to=350u

* distance from the new settled value, 50 us after each event starts
meas tran after_up find v(vref) at=200u
meas tran after_down find v(vref) at=300u

print before_up settled_up settled_down

* A part that never started has no excursion to judge, so the rows fail.
let low_limit = v(range_low)[0]
let high_limit = v(range_high)[0]
if before_up > low_limit and before_up < high_limit and settled_down > low_limit and settled_down < high_limit
  let excursion_up_pct = 100 * max(high_up - before_up, before_up - low_up) / before_up
  let excursion_down_pct = 100 * max(high_down - before_down, before_down - low_down) / before_down
  let settle_up_pct = 100 * abs(after_up - settled_up) / settled_up
  let settle_down_pct = 100 * abs(after_down - settled_down) / settled_down
  print excursion_up_pct excursion_down_pct settle_up_pct settle_down_pct
  let event_excursion_pct = max(excursion_up_pct, excursion_down_pct)
  let event_settle_pct = max(settle_up_pct, settle_down_pct)
  print event_excursion_pct event_settle_pct
else
  echo "VREF outside the trim range before or after the events, no event figures printed"
end
.endc
.end
