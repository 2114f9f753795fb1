safestartref loop gain of the output buffer, broken at its inverting input

.include $ROOT/netlist/bandgap.spice

* SUPPLY AND HELD PINS
vdd vdd 0 {vdd}
rpd pd_pin 0 10k
vfastchg fastchg_source 0 0
rfastchg fastchg_source fastchg 1k

* HANDED-OVER START-UP
* The start-up is left out and core_ok is held high, as after every wake-up.
* With the start-up's servo in place the operating point of this bench stalled
* at typical (its integrator and floor nodes float once core_ok is high), so
* its load on pgate, two small gates against the mirror's 800 um2, is left out.
* ea_loop holds the start-up in its handed-over state.
vcore_ok core_ok 0 {vdd}

* BLOCKS
xpdn vdd 0 pd_pin pd pdb pgate a b vbg y power_down
xbg vdd 0 pd pdb pgate a b vbg ibuf core_ok bandgap
xbuf vdd 0 vbg x y ibuf fastchg pd pdb output_buffer
cload y 0 {cload}
rload y 0 100k

* OPERATING POINT
* Nodesets steer the operating point to the running core; without them the
* solver can settle in the start-up's hand-over state.
.nodeset v(pgate)=0.70 v(a)=0.59 v(b)=0.59 v(vbg)=0.60 v(y)=0.60

* PROBE
vinj x y dc 0 ac 1
iinj 0 y dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(y) i(vinj) v(vdd)
op
let level = v(vdd)
set high = "$&level"

* normal mode
ac dec 40 10 1g
wrdata loop_normal_v.txt v(x) v(y)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1g
wrdata loop_normal_i.txt i(vinj)

* boosted mode
alter @vfastchg[dc] = $high
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 10 1g
wrdata loop_boost_v.txt v(x) v(y)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1g
wrdata loop_boost_i.txt i(vinj)
.endc
.end
