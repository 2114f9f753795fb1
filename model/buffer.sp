safestartref output buffer steps at unity gain, normal and with FASTCHG, and the core's start replayed

.include ${header}
.include ${netlist}

* SUPPLY, BIAS AND PINS
* The bias comes from ground, so that the supply current is the buffer's own.
vdd vdd 0 ${vdd}
rpd pd 0 10k
rpdb vdd pdb 10k
vfastchg fastchg_source 0 0
rfastchg fastchg_source fastchg 1k
ibias 0 ibias pwl(0 ${ibias} 1 ${ibias})
vinp inp 0 pwl(0 ${normal_from} ${step_at} ${normal_from} ${step_end} ${level})

* BUFFER AND LOAD
xbuf vdd 0 inp vref vref ibias fastchg pd pdb output_buffer
cload vref 0 10p
rload vref 0 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(inp) i(vdd)
tran ${tstep} ${stop}
wrdata buffer_normal.txt v(vref) v(inp) i(vdd)
alter @vfastchg[dc] = ${vdd}
alter @vinp[pwl] = [ 0 ${boosted_from} ${step_at} ${boosted_from} ${step_end} ${level} ]
tran ${tstep} ${stop}
wrdata buffer_boosted.txt v(vref) v(inp) i(vdd)
${replay}
.endc
.end
