safestartref VREF over temperature, whole analog macro woken at each temperature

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
let temps = vector(8)
let vrefs = vector(8)
let cores = vector(8)
let k = 0
foreach t -40 -15 10 27 50 75 100 125
  option temp=$t
  tran 20n 25u
  meas tran vref_avg avg v(vref) from=20u to=25u
  meas tran vbg_avg avg v(xdut.vbg) from=20u to=25u
  meas tran replica_avg avg i(vr3_replica) from=20u to=25u
  let temps[k] = $t
  let vrefs[k] = vref_avg
  let cores[k] = -vbg_avg * replica_avg / 0.6
  let k = k + 1
end

setplot new
let temperature = const.temps
let vref = const.vrefs
let core = const.cores
setscale temperature
set wr_singlescale
set wr_vecnames
wrdata tempco.txt vref core
.endc
.end
