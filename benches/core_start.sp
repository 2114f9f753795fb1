safestartref core start from power-down, whole analog macro, KICK and FASTCHG low

.include $ROOT/netlist/bandgap.spice
.include $ROOT/netlist/safestartref.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k
rkick kick 0 10k
rfastchg fastchg 0 10k

* MACRO AND LOAD
xdut vdd 0 pd kick fastchg vref safestartref
cload vref 0 10p
rload vref 0 100k

* vbg is R3 times the branch current. The level is 90% of the nominal 0.6 V,
* not of the settled vbg, so a core that stalls at a partial current never
* crosses it and the measure fails.
.control
set num_threads=1
save v(xdut.vbg)
tran 5n 14u
meas tran vbg_final avg v(xdut.vbg) from=12u to=14u
meas tran core_at when v(xdut.vbg)=0.54 rise=last
let core_start_us = (core_at - 1.001u) * 1e6
print core_start_us
set wr_singlescale
set wr_vecnames
wrdata core_start.txt v(xdut.vbg)
.endc
.end
