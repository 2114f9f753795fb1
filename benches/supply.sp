safestartref VREF over the supply range, whole analog macro

.include $ROOT/netlist/bandgap.spice
.include $ROOT/netlist/safestartref.spice
.include $ROOT/benches/core_current.inc

* SUPPLY AND HELD PINS
vdd vdd 0 {vdd}
rpd pd 0 10k
rkick kick 0 10k
rfastchg fastchg 0 10k

* MACRO AND LOAD
xdut vdd 0 pd kick fastchg vref safestartref
cload vref 0 10p
rload vref 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vbg) i(vr3_replica)
dc vdd 1.08 1.32 0.01
let core = v(xdut.vbg) * (-i(vr3_replica)) / 0.6
wrdata supply.txt v(vref) core
.endc
.end
