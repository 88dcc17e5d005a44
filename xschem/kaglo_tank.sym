v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 420 {}
L 4 60 420 -60 420 {}
L 4 -60 420 -60 0 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=TANKP dir=inout}
T {TANKP} -55 23 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=TANKN dir=inout}
T {TANKN} -55 63 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VTUNE dir=in}
T {VTUNE} -55 103 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=BANK0 dir=in}
T {BANK0} -55 143 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=BANK1 dir=in}
T {BANK1} -55 183 0 0 0.2 0.2 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=BANK2 dir=in}
T {BANK2} -55 223 0 0 0.2 0.2 {}
L 4 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=BANK3 dir=in}
T {BANK3} -55 263 0 0 0.2 0.2 {}
L 4 -80 310 -60 310 {}
B 5 -82.5 307.5 -77.5 312.5 {name=VDDRF dir=inout}
T {VDDRF} -55 303 0 0 0.2 0.2 {}
L 4 -80 350 -60 350 {}
B 5 -82.5 347.5 -77.5 352.5 {name=VDD dir=inout}
T {VDD} -55 343 0 0 0.2 0.2 {}
L 4 -80 390 -60 390 {}
B 5 -82.5 387.5 -77.5 392.5 {name=VSS dir=inout}
T {VSS} -55 383 0 0 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} 65 -20 0 0 0.2 0.2 {}
