safestartref wake-up from power-down, sequencer through d_cosim

.include $ROOT/netlist/bandgap.spice
.include $ROOT/netlist/safestartref.spice

.param cycles=80
.param release=1u
.param pd_pulse=0
.param pulse_at=11u
.param cload=10p

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* POWER-DOWN PIN
* With pd_pulse above zero the core is woken once, left to settle, and then
* powered down again for pd_pulse, and the figures follow the last release.
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0 {pulse_at} 0
+ {pulse_at+2n} {vdd*(pd_pulse>0)} {pulse_at+2n+max(pd_pulse,1n)} {vdd*(pd_pulse>0)}
+ {pulse_at+4n+max(pd_pulse,1n)} 0)
rpd pd_source pd_in 1k
xpd_driver pd pd_in vdd 0 sg13g2_buf_1

* SEQUENCER, ITS PINS AND ITS OUTPUT DRIVERS
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.include $ROOT/benches/sequencer_pins.inc

.tran 10n {pd_pulse > 0 ? 22u : 12u}

* MACRO AND LOAD
xdut vdd 0 pd kick fastchg vref safestartref
cload vref 0 {cload}
rload vref 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(pd) v(fastchg) v(ready)
run
wrdata wakeup.txt v(vref) v(pd) v(fastchg) v(ready)
.endc
.end
