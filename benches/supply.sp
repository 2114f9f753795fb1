safestartref VREF over the supply range, whole analog macro woken at each supply

.include $ROOT/netlist/bandgap.spice
.include $ROOT/netlist/safestartref.spice
.include $ROOT/benches/core_current.inc

* SUPPLY AND PINS
* Each point is a release from power-down, because a DC sweep of this macro
* converges to states that a transient never reaches.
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
let supplies = vector(5)
let vrefs = vector(5)
let cores = vector(5)
let k = 0
foreach level 1.08 1.14 1.20 1.26 1.32
  alter @vdd[dc] = $level
  alter @vpd[pwl] = [ 0 $level 1u $level 1.002u 0 ]
  tran 20n 25u
  meas tran vref_avg avg v(vref) from=20u to=25u
  meas tran vbg_avg avg v(xdut.vbg) from=20u to=25u
  meas tran replica_avg avg i(vr3_replica) from=20u to=25u
  let supplies[k] = $level
  let vrefs[k] = vref_avg
  let cores[k] = -vbg_avg * replica_avg / 0.6
  let k = k + 1
end

setplot new
let supply = const.supplies
let vref = const.vrefs
let core = const.cores
setscale supply
set wr_singlescale
set wr_vecnames
wrdata supply.txt vref core
.endc
.end
