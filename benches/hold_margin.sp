* ostrimref output hold: release, trip points and the keeper against the bias units
.include ../spice/ostrimref.spice
.include codes.spice

.param code={code_nominal}

* supply: a 10 us ramp, then a slow dip through the trip points and back
vsupply vsup 0 pwl(0 0 10u {vdd} 150u {vdd} 160u 2.5 400u 1.9 640u 2.5 650u {vdd} 730u {vdd})
rsupply vsup vdd_pin 1
.include trim_pins.spice

xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref

.include load.spice

* the trim range as node voltages, so the control block can read it
vrange_low range_low 0 {trim_range_low}
vrange_high range_high 0 {trim_range_high}

* margin window
* From 700 us bench switches hold hn at 1 V and the release gate at 0 V, so the keeper
* and the four bias units meet at the decision point, at the run supply.
vforce_hold force_hold 0 1
vforce_release force_release 0 0
vwindow window 0 pwl(0 0 700u 0 701u 1)
shold force_hold xdut.xamp.hn window 0 bench_switch
srelease force_release xdut.xamp.release window 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
save v(vref) v(vdd_pin) v(xdut.xamp.release) v(range_low) v(range_high)
save @m.xdut.xamp.xmkp_0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xamp.xmhn_0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmhn_1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xamp.xmhn_2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmhn_3.msky130_fd_pr__nfet_g5v0d10v5[id]

* release after the ramp, at the 10 ns step that decides a started state
* VREF leaves VSS 10 to 20 us after the release, once the tail has pulled x down from
* its clamp through Cc, and the release comes as late as 70 us at slow_cold, so VREF is
* read from 140 us.
tran 10n 150u 0 10n
meas tran release_end find v(xdut.xamp.release) at=150u
meas tran vdd_end find v(vdd_pin) at=150u
meas tran vref_end avg v(vref) from=140u to=150u
let released = (release_end gt 0.9 * vdd_end) and (vref_end gt v(range_low)[0]) and (vref_end lt v(range_high)[0])
print released vref_end

* The dip and the margin window need no fine step: the hold's nodes move over tens
* of microseconds there, and the run starts again from zero.
tran 100n 730u 0 100n
let release_rel = v(xdut.xamp.release) - 0.5 * v(vdd_pin)
meas tran release_dip min v(xdut.xamp.release) from=380u to=420u
meas tran release_back find v(xdut.xamp.release) at=695u
meas tran vdd_back find v(vdd_pin) at=695u
let asserted = release_dip lt 0.1
let released_again = release_back gt 0.9 * vdd_back
meas tran fall_s when release_rel=0 fall=1 from=150u to=650u
meas tran rise_s when release_rel=0 rise=1 from=400u to=650u
meas tran trip_fall_v find v(vdd_pin) at=fall_s
meas tran trip_rise_v find v(vdd_pin) at=rise_s

let units = @m.xdut.xamp.xmhn_0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xamp.xmhn_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xamp.xmhn_2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xamp.xmhn_3.msky130_fd_pr__nfet_g5v0d10v5[id]
let keeper = abs(@m.xdut.xamp.xmkp_0.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran units_a avg units from=710u to=730u
meas tran keeper_a avg keeper from=710u to=730u
let units_na = units_a * 1e9
let keeper_na = keeper_a * 1e9
let margin = units_a / keeper_a
print asserted released_again trip_fall_v trip_rise_v units_na keeper_na margin
.endc
.end
