safestartref loop gain of the core loop, broken at pgate

* The macro's blocks are placed here one by one, as in the macro top, so that
* the error amplifier's output (y) can be parted from the core's pgate (x).

* SUPPLY AND HELD PINS
vdd vdd 0 {vdd}
rpd pd_pin 0 10k
rfastchg fastchg 0 10k

* HANDED-OVER START-UP
* The start-up is in place with KICK low, and nodesets hold its logic in the
* state that every wake-up hands over in (comparator reading running, core_ok high,
* pre-bias and KICK legs off), so its gates and leakage on pgate are in the loop.
rkick kick 0 10k

* BLOCKS
xpdn vdd 0 pd_pin pd pdb x a b vbg vref power_down
xcore vdd 0 x a b vbg ibuf bandgap_core
xamp vdd 0 b a y pd pdb core_ok error_amp
xstart vdd 0 x a kick pd pdb core_ok startup
xbuf vdd 0 vbg vref vref ibuf fastchg pd pdb output_buffer
cload vref 0 10p
rload vref 0 100k

* OPERATING POINT
* Nodesets steer the operating point to the running core; without them the
* solver can settle in the start-up's hand-over state.
.nodeset v(x)=0.70 v(y)=0.70 v(a)=0.59 v(b)=0.59 v(vbg)=0.60 v(vref)=0.60
.nodeset v(core_ok)={vdd} v(xstart.out)=0 v(xstart.d)={vdd} v(xstart.di)=0 v(xstart.okb)=0
.nodeset v(xstart.late)=0 v(xstart.okd)={vdd} v(xstart.okdb)=0 v(xstart.pre)={vdd} v(xstart.prek)={vdd}

* PROBE
vinj x y dc 0 ac 1
iinj 0 y dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(y) i(vinj) v(vbg) v(core_ok)
op
let vbg_v = v(vbg)
let core_ok_v = v(core_ok)
print vbg_v core_ok_v
ac dec 40 10 1g
wrdata loop_core_v.txt v(x) v(y)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1g
wrdata loop_core_i.txt i(vinj)
.endc
.end
