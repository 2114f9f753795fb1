v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -62.5 37.5 -57.5 42.5 {name=inp dir=in}
T {inp} -55 34 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -62.5 57.5 -57.5 62.5 {name=inn dir=in}
T {inn} -55 54 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {out} 55 -6 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 -62.5 77.5 -57.5 82.5 {name=ibias dir=in}
T {ibias} -55 74 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -62.5 97.5 -57.5 102.5 {name=pd dir=in}
T {pd} -55 94 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -62.5 117.5 -57.5 122.5 {name=pdb dir=in}
T {pdb} -55 114 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
T {@symname} -50 -45 0 0 0.2 0.2 {}
T {@name} -50 -65 0 0 0.2 0.2 {}
