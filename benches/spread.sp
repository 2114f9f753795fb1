safestartref VREF of one mismatch sample at 27 C, whole analog macro

.include $ROOT/netlist/bandgap.spice
.include $ROOT/netlist/safestartref.spice
.include $ROOT/benches/core_current.inc

* SUPPLY AND PINS
* Released from power-down, so the sample starts from the state that every wake-up starts from.
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k
rkick kick 0 10k
rfastchg fastchg 0 10k

* MACRO AND LOAD
xdut vdd 0 pd kick fastchg vref safestartref
cload vref 0 10p
rload vref 0 100k

.control
set num_threads=1
save v(vref) v(xdut.vbg) i(vr3_replica)
tran 20n 25u
meas tran vref_v avg v(vref) from=20u to=25u
meas tran vbg_v avg v(xdut.vbg) from=20u to=25u
meas tran replica_a avg i(vr3_replica) from=20u to=25u
let core_ua = -vbg_v * replica_a / 0.6 * 1e6
print core_ua
.endc
.end
