bandgap loop gain of the drawn core and error amplifier, broken at pgate

* SUPPLY AND CONTROL PINS
* Held as after every wake-up, through resistors so that no ideal source drives a gate.
vdd vdd 0 {vdd}
rpd pd 0 10k
rpdb vdd pdb 10k
rcore_ok vdd core_ok 10k

* DRAWN CELLS
* Core and amplifier are placed apart, so that the amplifier's output (y) can be parted from pgate (x).
xcore vdd 0 x a b vbg ibuf bandgap_core
xamp vdd 0 b a y pd pdb core_ok error_amp

* OUTPUT BUFFER LOAD
* One input gate of the buffer on vbg with its share of the tail, and the bias diode on ibuf.
xmninp vdd vbg tail 0 sg13_lv_nmos w=15u l=10u ng=3 m=1
xmntail tail ibuf 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xmnbias ibuf ibuf 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1

* OPERATING POINT
.nodeset v(x)=0.70 v(y)=0.70 v(a)=0.59 v(b)=0.59 v(vbg)=0.60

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
