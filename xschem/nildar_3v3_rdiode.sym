v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 0 -80 0 -50 {}
L 4 0 50 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VDD} 5 -47.5 0 0 0.2 0.2 {}
T {VSS} 5 27.5 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 45 -65 0 0 0.2 0.2 {}
