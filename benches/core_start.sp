safestartref core start from power-down, whole analog macro, KICK from the sequencer

.include $ROOT/netlist/bandgap.spice
.include $ROOT/netlist/safestartref.spice

* With cycles at 0 the sequencer never raises KICK or FASTCHG, which is the
* start of the self-biased path alone.
.param cycles=0

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* POWER-DOWN PIN
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd_in 1k
xpd_driver pd pd_in vdd 0 sg13g2_buf_1

* SEQUENCER, ITS PINS AND ITS OUTPUT DRIVERS
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.include $ROOT/benches/sequencer_pins.inc

* MACRO AND LOAD
xdut vdd 0 pd kick fastchg vref safestartref
cload vref 0 10p
rload vref 0 100k

* vbg is R3 times the branch current. The level is 90% of the nominal 0.6 V,
* not of the settled vbg, so a core that stalls at a partial current never
* crosses it and the measure fails.
.control
set num_threads=1
save v(xdut.vbg) v(kick)
tran 5n 14u
meas tran vbg_final avg v(xdut.vbg) from=12u to=14u
meas tran core_at when v(xdut.vbg)=0.54 rise=last
meas tran kick_v max v(kick)
let core_start_us = (core_at - 1.001u) * 1e6
print core_start_us kick_v
set wr_singlescale
set wr_vecnames
wrdata core_start.txt v(xdut.vbg)
.endc
.end
