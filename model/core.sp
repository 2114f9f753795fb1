safestartref core start from power-down: bandgap with its start-up and power-down cells

.include ${header}
.include ${netlist}

* SUPPLY AND PINS
vdd vdd 0 ${vdd}
vpd pd_source 0 pwl(0 ${vdd} ${release} ${vdd} ${release_end} 0)
rpd pd_source pd 1k
vkick kick_source 0 0
rkick kick_source kick 1k

* CORE, START-UP AND POWER-DOWN
xpdn vdd 0 pd pd_int pdb_int pgate a b vbg vref_idle power_down
xbg vdd 0 pd_int pdb_int pgate a b vbg ibuf core_ok bandgap
xstart vdd 0 pgate a kick pd_int pdb_int core_ok startup
rvref_idle vref_idle 0 100k

* OUTPUT BUFFER LOAD
* The buffer's input gate on vbg with its half of the tail, and its bias diode on ibuf.
xmninp vdd vbg tail 0 sg13_lv_nmos w=15u l=10u ng=3 m=1
xmntail tail ibias 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
vibuf ibuf ibias 0
xmnbias ibias ibias 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbg) i(vdd) i(vibuf)
${runs}
.endc
.end
