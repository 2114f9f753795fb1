* bandgap core with its error amplifier

.subckt bandgap VDD VSS pd pdb pgate a b vbg ibuf core_ok
* core
xcore VDD VSS pgate a b vbg ibuf bandgap_core
* error amplifier
xamp VDD VSS b a pgate pd pdb core_ok error_amp
.ends bandgap
