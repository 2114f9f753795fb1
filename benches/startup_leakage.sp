safestartref start-up currents into the core once it runs

.include $ROOT/netlist/bandgap.spice
.include $ROOT/benches/core_current.inc

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 1k
rkick kick 0 10k
rfastchg fastchg 0 10k

* MACRO WITH PROBES ON THE START-UP'S PINS
* The blocks are joined as in the macro top, which tests/test_benches.py
* checks, except that the start-up reaches pgate and node a through
* zero-volt sources.
xpdn vdd 0 pd pd_int pdb_int pgate a b vbg vref power_down
xbg vdd 0 pd_int pdb_int pgate a b vbg ibuf core_ok bandgap
vprobe pgate pgate_startup 0
vprobe_a a a_startup 0
xstart vdd 0 pgate_startup a_startup kick pd_int pdb_int core_ok startup
xbuf vdd 0 vbg vref vref ibuf fastchg pd_int pdb_int output_buffer
cload vref 0 10p
rload vref 0 100k

.control
set num_threads=1
save v(vbg) i(vr3_replica) i(vprobe) i(vprobe_a)
tran 10n 25u
meas tran probe_avg avg i(vprobe) from=20u to=25u
meas tran probe_a_avg avg i(vprobe_a) from=20u to=25u
meas tran vbg_avg avg v(vbg) from=20u to=25u
meas tran replica_avg avg i(vr3_replica) from=20u to=25u
let core = vbg_avg * (-replica_avg) / 0.6
let pgate_leak_na = abs(probe_avg) * 1e9
let a_leak_na = abs(probe_a_avg) * 1e9
let a_leak_pct = 100 * abs(probe_a_avg) / core
print pgate_leak_na a_leak_na a_leak_pct
.endc
.end
