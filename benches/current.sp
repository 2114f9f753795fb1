safestartref supply current in power-down and active

.include $ROOT/netlist/bandgap.spice
.include $ROOT/netlist/safestartref.spice

* SUPPLIES
* The PD driver has its own supply, so vdd carries the macro alone.
vdd vdd 0 {vdd}
vdriver vdriver 0 {vdd}

* PINS
vpd pd_source 0 pwl(0 {vdd} 15u {vdd} 15.002u 0)
rpd pd_source pd_in 1k
xpd_driver pd pd_in vdriver 0 sg13g2_buf_1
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
save i(vdd) v(pd)
tran 10n 45u
let supply = -i(vdd)
wrdata current.txt supply v(pd)
.endc
.end
