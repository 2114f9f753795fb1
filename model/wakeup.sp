safestartref wake-up, model and transistors side by side, sequencer through d_cosim

.include ${header}
.include ${netlist}
.include ${root}/netlist/safestartref.spice
.include ${card}

.param cycles=80
.param release=2u

* SUPPLIES
* The model has its own supply source, so that the two supply currents stay apart.
vdd vdd 0 {vdd}
vdd_model vdd_model 0 {vdd}
vddd vddd 0 {vddd}

* POWER-DOWN PIN
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rpd pd_source pd_in 1k
xpd_driver pd pd_in vdd 0 sg13g2_buf_1

* SEQUENCER, ITS PINS AND ITS OUTPUT DRIVERS
.model sequencer_model d_cosim simulation="ivlng" sim_args=["${sequencer}"]
.include ${root}/benches/sequencer_pins.inc

* MACRO AND MODEL, EACH WITH ITS LOAD
xdut vdd 0 pd kick fastchg vref safestartref
cload vref 0 10p
rload vref 0 100k
nmodel vdd_model 0 pd kick fastchg vref_model safestartref_fit
cload_model vref_model 0 10p
rload_model vref_model 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vref_model) v(pd) v(fastchg) v(ready) i(vdd_model)
tran ${step} ${stop}
wrdata wakeup.txt v(vref) v(vref_model) v(pd) v(fastchg) v(ready) i(vdd_model)
.endc
.end
