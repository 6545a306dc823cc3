v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RDL dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RBL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RBLB dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=DOUT dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=DOUTB dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
T {RDL} -55 -67 0 0 0.15 0.15 {}
T {RBL} -55 -47 0 0 0.15 0.15 {}
T {RBLB} -55 -27 0 0 0.15 0.15 {}
T {DOUT} 20 -67 0 0 0.15 0.15 {}
T {DOUTB} 15 -47 0 0 0.15 0.15 {}
T {VDD} 30 33 0 0 0.15 0.15 {}
T {VSS} 30 53 0 0 0.15 0.15 {}
