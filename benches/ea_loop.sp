safestartref loop gain of the core loop, broken at pgate

* The macro's blocks are placed here one by one, as in the macro top, so that
* the error amplifier's output (y) can be parted from the core's pgate (x).

* SUPPLY AND HELD PINS
vdd vdd 0 {vdd}
rpd pd_pin 0 10k
rfastchg fastchg 0 10k

* HANDED-OVER START-UP
* The start-up is left out and core_ok is held high, as after every wake-up.
* With the start-up in place and nodesets on its logic, the operating point
* converged on the schematic at every corner, but on the extracted core it
* stalled at slow_cold (timestep too small), because the servo's integrator and
* floor nodes float once core_ok is high. Its load on pgate is two small gates
* (about 30 um2) against the mirror's 800 um2.
vcore_ok core_ok 0 {vdd}

* BLOCKS
xpdn vdd 0 pd_pin pd pdb x a b vbg vref power_down
xcore vdd 0 x a b vbg ibuf bandgap_core
xamp vdd 0 b a y pd pdb core_ok error_amp
xbuf vdd 0 vbg vref vref ibuf fastchg pd pdb output_buffer
cload vref 0 10p
rload vref 0 100k

* OPERATING POINT
* Nodesets steer the operating point to the running core; without them the
* solver can settle in the start-up's hand-over state.
.nodeset v(x)=0.70 v(y)=0.70 v(a)=0.59 v(b)=0.59 v(vbg)=0.60 v(vref)=0.60

* PROBE
vinj x y dc 0 ac 1
iinj 0 y dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(y) i(vinj) v(vbg)
op
let vbg_v = v(vbg)
print vbg_v
ac dec 40 10 1g
wrdata loop_core_v.txt v(x) v(y)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1g
wrdata loop_core_i.txt i(vinj)
.endc
.end
