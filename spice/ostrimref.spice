* ostrimref: trimmed 1.2 V reference, top cell

.subckt ostrimref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5
xcore vdd vss vcore vtap pgate ibias a b ostrimref_core
xstartup vdd vss pgate vcore a b ostrimref_startup
xamp vdd vss vtap fb vref ibias ostrimref_amp
xladder vref fb vss trim0 trim1 trim2 trim3 trim4 trim5 ostrimref_ladder
.ends ostrimref
