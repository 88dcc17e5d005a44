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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PD dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -50 -100 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {IN} -55 -27 0 0 0.2 0.2 {}
T {PD} -55 13 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
