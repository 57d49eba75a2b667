* ostrimref supply current at code 63, from a transient
.include ../spice/ostrimref.spice

.param code=63

* supply and trim pins, following the supply ramp
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdd_pin 1
.include trim_pins.spice

xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref

.include load.spice

.save v(vref) i(vsupply)
* 10 ns through the start-up, as in the start-up bench
.tran 10n 200u 0 10n
.meas tran idd_late avg i(vsupply) from=150u to=200u
.meas tran idd_ua param='-idd_late*1e6'
.meas tran vref_late_v avg v(vref) from=150u to=200u
.end
