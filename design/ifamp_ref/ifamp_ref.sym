v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
T {written by bhaws schematic from ifamp_ref_params.tcl} -40 70 0 0 0.1 0.1 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VQ dir=out}
L 7 80 -20 60 -15 {}
T {VQ} 55 -20 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=REF dir=out}
L 7 80 20 60 15 {}
T {REF} 55 20 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 7 0 -80 0 -60 {}
T {VDD} 0 -70 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 80 0 60 {}
T {VSS} 0 70 0 0 0.15 0.15 {}
