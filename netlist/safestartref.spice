* safestartref macro top

.subckt safestartref VDD VSS PD KICK FASTCHG VREF

* POWER-DOWN AND CLAMPS
* SPICE names are case-blind, so the buffered power-down nets cannot be pd and pdb.
xpdn VDD VSS PD pd_int pdb_int pgate a b vbg VREF power_down

* CORE WITH ERROR AMPLIFIER
xbg VDD VSS pd_int pdb_int pgate a b vbg ibuf core_ok bandgap

* START-UP
xstart VDD VSS pgate a KICK pd_int pdb_int core_ok startup

* OUTPUT BUFFER AT UNITY GAIN
xbuf VDD VSS vbg VREF VREF ibuf FASTCHG pd_int pdb_int output_buffer

.ends safestartref
