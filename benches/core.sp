* ostrimref_core alone: VCORE after a supply ramp, with the start-up leg and the amplifier's bias diode
.include ../spice/ostrimref_core.spice
.include ../spice/ostrimref_startup.spice

* supply ramp through the bench's 1 ohm
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdd_pin 1

xcore vdd_pin 0 vcore vtap pgate ibias a b ostrimref_core
xstartup vdd_pin 0 pgate vcore a b ostrimref_startup

* the amplifier's bias diode stands for its bias leg
xbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; the amplifier's 20/4 bias unit

* The 10 ns step shows a start-up limit cycle that coarser steps settle over.
.control
save v(vcore)
tran 10n 200u 0 10n
meas tran vcore_late avg v(vcore) from=150u to=200u
meas tran vcore_high max v(vcore) from=150u to=200u
meas tran vcore_low min v(vcore) from=150u to=200u
let vcore_ripple_mv = (vcore_high - vcore_low) * 1e3
print vcore_ripple_mv
* A core that still bursts with its start-up leg has no VCORE, so the row fails.
if vcore_ripple_mv < 1
  let vcore_v = vcore_late
  print vcore_v
else
  echo "VCORE moves by more than 1 mV late in the run, no VCORE printed"
end
.endc
.end
