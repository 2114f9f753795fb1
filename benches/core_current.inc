* Core branch current, read as V(vbg) over R3. One rppd unit of the core's own
* size, held at R3's voltage per unit, gives R3 at this corner and temperature:
* R3 = 56 units, so R3 = 0.6 V / I(vr3_replica) and I = V(vbg) * I(vr3_replica) / 0.6 V.
vr3_replica r3_unit 0 {0.6/56}
xr3_replica r3_unit 0 0 rppd w=1u l=17u b=0 m=1
