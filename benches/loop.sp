* ostrimref loop gain at codes 0 and 63, Tian probe between fb and the amplifier's inn
.include ../spice/ostrimref_core.spice
.include ../spice/ostrimref_startup.spice
.include ../spice/ostrimref_amp.spice
.include ../spice/ostrimref_ladder.spice

.param code=0
.param vinj=1
.param iinj=0

* supply and trim pins
vsupply vsup 0 {vdd}
rsupply vsup vdd_pin 1
.include trim_pins.spice

* the macro's four leaves, wired as in the top cell but for the probe
xcore vdd_pin 0 vcore vtap pgate ibias a b ostrimref_core
xstartup vdd_pin 0 pgate vcore a b ostrimref_startup
xamp vdd_pin 0 vtap inn vref ibias ostrimref_amp
xladder vref fb 0 t0 t1 t2 t3 t4 t5 ostrimref_ladder

* Tian probe
vprobe inn fb dc 0 ac {vinj}
iprobe 0 fb dc 0 ac {iinj}

.include load.spice

* Every analysis takes its operating point from a 200 us power-up after a supply step
* (optran), since Newton's method from zero volts does not find the started state of the
* hold and the start-up leg. Gear's method keeps the power-up's last step free of the
* trapezoidal rule's ringing, which optran would otherwise keep. The settings go before
* each analysis, because reset restores the defaults.
* Per code: an operating point, then voltage injection and current injection.
* The runs land in the plots op1 ac1 ac2 (code 0) and op2 ac3 ac4 (code 63).
.control
save v(vref) v(inn) v(fb) i(vprobe)

option method=gear
optran 0 0 0 200n 200u 0
op
let vref_code0_v = v(vref)
option method=gear
optran 0 0 0 200n 200u 0
ac dec 20 1 1g
let vinn_v = v(inn)
let vfb_v = v(fb)
alterparam vinj=0
alterparam iinj=1
reset
option method=gear
optran 0 0 0 200n 200u 0
ac dec 20 1 1g
let iprobe_i = i(vprobe)

alterparam code=63
alterparam vinj=1
alterparam iinj=0
reset
option method=gear
optran 0 0 0 200n 200u 0
op
let vref_code63_v = v(vref)
option method=gear
optran 0 0 0 200n 200u 0
ac dec 20 1 1g
let vinn_v = v(inn)
let vfb_v = v(fb)
alterparam vinj=0
alterparam iinj=1
reset
option method=gear
optran 0 0 0 200n 200u 0
ac dec 20 1 1g
let iprobe_i = i(vprobe)

* loop gain, T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Tv = -v(fb)/v(inn) under voltage injection. Ti is the current into the ladder
* side over the current into the amplifier side under current injection, and
* i(vprobe) flows from inn to fb inside the probe.
let tv0 = -ac1.vfb_v / ac1.vinn_v
let ti0 = -(1 + ac2.iprobe_i) / ac2.iprobe_i
let loop0 = (tv0 * ti0 - 1) / (tv0 + ti0 + 2)
let tv63 = -ac3.vfb_v / ac3.vinn_v
let ti63 = -(1 + ac4.iprobe_i) / ac4.iprobe_i
let loop63 = (tv63 * ti63 - 1) / (tv63 + ti63 + 2)
let loop0_db = db(loop0)
let loop63_db = db(loop63)
let loop0_deg = cph(loop0) * 180 / pi
let loop63_deg = cph(loop63) * 180 / pi

* Every figure starts at an impossible value and is checked before it is
* printed, because a failed measure keeps whatever its name held before.
let ugf_code0_hz = -1
let ugf_code63_hz = -1
let phase_code0_deg = 1000
let phase_code63_deg = 1000

* unity gain and phase margin
meas ac ugf_code0_hz when loop0_db=0 fall=1
meas ac ugf_code63_hz when loop63_db=0 fall=1
meas ac phase_code0_deg find loop0_deg at=ugf_code0_hz
meas ac phase_code63_deg find loop63_deg at=ugf_code63_hz
let pm_code0_deg = 180 + phase_code0_deg
let pm_code63_deg = 180 + phase_code63_deg

* gain margin at the first -180 deg crossing
* Where the phase stays above -180 deg up to 1 GHz, the gain margin is taken as
* -|T| at 1 GHz instead, a lower bound because |T| only falls there.
let loop180_code0_db = loop0_db[length(loop0_db) - 1]
let loop180_code63_db = loop63_db[length(loop63_db) - 1]
if vecmin(loop0_deg) < -180
  meas ac f180_code0_hz when loop0_deg=-180 cross=1
  meas ac loop180_code0_db find loop0_db at=f180_code0_hz
end
if vecmin(loop63_deg) < -180
  meas ac f180_code63_hz when loop63_deg=-180 cross=1
  meas ac loop180_code63_db find loop63_db at=f180_code63_hz
end
let gm_code0_db = -loop180_code0_db
let gm_code63_db = -loop180_code63_db

* the worse code of each
let pm_deg = pm_code0_deg
if pm_code63_deg < pm_deg
  let pm_deg = pm_code63_deg
end
let ugf_hz = ugf_code0_hz
if ugf_code63_hz < ugf_hz
  let ugf_hz = ugf_code63_hz
end
let gm_db = gm_code0_db
if gm_code63_db < gm_db
  let gm_db = gm_code63_db
end

let vref_code0_v = op1.vref_code0_v
let vref_code63_v = op2.vref_code63_v
print vref_code0_v vref_code63_v

* print only a complete set, around a sane operating point
let valid = 1
if ugf_code0_hz < 0 or ugf_code63_hz < 0 or phase_code0_deg > 0 or phase_code63_deg > 0
  let valid = 0
end
if vref_code0_v < 1.0 or vref_code0_v > 1.4 or vref_code63_v < 1.0 or vref_code63_v > 1.4
  let valid = 0
end
if valid > 0
  print pm_code0_deg pm_code63_deg ugf_code0_hz ugf_code63_hz gm_code0_db gm_code63_db
  print pm_deg ugf_hz gm_db
else
  echo "no unity-gain crossing, no phase there, or VREF outside 1.0 to 1.4 V: no loop figures printed"
end
.endc
.end
