safestartref VREF of one mismatch sample at 27 C, whole analog macro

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
save v(vref) v(xdut.vbg) i(vr3_replica)
tran 10n 20u
meas tran vref_v avg v(vref) from=15u to=20u
meas tran vbg_v avg v(xdut.vbg) from=15u to=20u
meas tran replica_a avg i(vr3_replica) from=15u to=20u
let core_ua = -vbg_v * replica_a / 0.6 * 1e6
print core_ua
.endc
.end
