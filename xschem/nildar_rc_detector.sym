v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 130 -80 130 80 {}
L 4 130 80 -130 80 {}
L 4 -130 80 -130 -80 {}
L 7 130 -60 150 -60 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VDD dir=inout}
T {VDD} 125 -64 0 1 0.2 0.2 {}
L 7 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=VSS dir=inout}
T {VSS} 125 56 0 1 0.2 0.2 {}
L 7 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=TRIG dir=inout}
T {TRIG} 125 -4 0 1 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=TRIM2 dir=in}
T {TRIM2} -125 -44 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=TRIM1 dir=in}
T {TRIM1} -125 -4 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=TRIM0 dir=in}
T {TRIM0} -125 36 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 135 -100 0 0 0.2 0.2 {}
