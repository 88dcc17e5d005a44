v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=BIAS0 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=BIAS1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BIAS2 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=BIAS3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VBIAS dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -70 -140 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {IREF} -75 -87 0 0 0.2 0.2 {}
T {BIAS0} -75 -57 0 0 0.2 0.2 {}
T {BIAS1} -75 -37 0 0 0.2 0.2 {}
T {BIAS2} -75 -17 0 0 0.2 0.2 {}
T {BIAS3} -75 3 0 0 0.2 0.2 {}
T {PD} -75 33 0 0 0.2 0.2 {}
T {VBIAS} 75 -7 0 1 0.2 0.2 {}
T {VDD} 5 -97 0 0 0.2 0.2 {}
T {VSS} 5 83 0 0 0.2 0.2 {}
