* ostrimref untrimmed VREF and trim range, one mismatch sample
.include ../spice/ostrimref.spice
.include codes.spice

.param code={code_nominal}

* supply and trim pins
vsupply vsup 0 {vdd}
rsupply vsup vdd_pin 1
.include trim_pins.spice

xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref

.include load.spice

* Each operating point comes from a 200 us power-up after a supply step (optran), since
* Newton's method from zero volts does not find the started state of the hold and the
* start-up leg. Gear's method keeps its last step from ringing. Each code gets its own
* operating point in one run, so all four share one mismatch draw.
* The four results live in the plots op1 to op4, in the order of the runs.
.control
save v(vref)
option method=gear
optran 0 0 0 200n 200u 0
op
let vref_untrimmed_v = v(vref)
alterparam code=0
reset
option method=gear
optran 0 0 0 200n 200u 0
op
let vref_code0_v = v(vref)
alterparam code=62
reset
option method=gear
optran 0 0 0 200n 200u 0
op
let vref_code62_v = v(vref)
alterparam code=63
reset
option method=gear
optran 0 0 0 200n 200u 0
op
let vref_code63_v = v(vref)

let vref_untrimmed_v = op1.vref_untrimmed_v
let vref_code0_v = op2.vref_code0_v
let vref_code62_v = op3.vref_code62_v

let spare_up_pct = 100 * (vref_code63_v - 1.2) / 1.2
let spare_down_pct = 100 * (1.2 - vref_code0_v) / 1.2
if spare_up_pct < spare_down_pct
  let spare_pct = spare_up_pct
else
  let spare_pct = spare_down_pct
end
let step_pct = 100 * (vref_code63_v / vref_code62_v - 1)
print vref_untrimmed_v vref_code0_v vref_code62_v vref_code63_v
print spare_pct step_pct
.endc
.end
