safestartref start-up from a supply ramp, start-up circuit alone

.include $ROOT/netlist/bandgap.spice
.include $ROOT/netlist/safestartref.spice
.include $ROOT/benches/core_current.inc

* SUPPLY RAMP AND HELD PINS
vdd vdd 0 pwl(0 0 {ramp} {vdd})
rpd pd 0 10k
rkick kick 0 10k
rfastchg fastchg 0 10k

* MACRO AND LOAD
xdut vdd 0 pd kick fastchg vref safestartref
cload vref 0 10p
rload vref 0 100k

* The step is held to a five-hundredth of the ramp, at most 0.2 us: the
* start-up and the core can cycle at a few microseconds while VDD is below
* its range, and a 0.2 us step on a 10 us ramp let the npn13G2 model stall in
* one mismatch sample at slow_cold (timestep too small). The truncation
* tolerance is tightened from 7 to 1 for the same cycling: with the default,
* the 1 ms ramp at typical, -40 C stalled in a Q2 unit as the core collapsed
* at VDD 0.79 V, and a smaller step alone stalled it earlier.
.options trtol=1
.tran {ramp/1000} {ramp+30u} 0 {min(ramp/500, 0.2u)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(xdut.vbg) i(vr3_replica)
run
let core = v(xdut.vbg) * (-i(vr3_replica)) / 0.6
wrdata ramp.txt v(vref) v(vdd) core
.endc
.end
