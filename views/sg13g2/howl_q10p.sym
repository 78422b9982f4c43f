v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 0 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BL dir=inout}
T {BL} -75 16 0 0 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=BLB dir=inout}
T {BLB} 75 16 0 1 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WL dir=inout}
T {WL} -75 36 0 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
T {VDD} 75 36 0 1 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {VSS} -75 56 0 0 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VPB dir=inout}
T {VPB} 75 56 0 1 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VNB dir=inout}
T {VNB} -75 76 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -20 0 0 0.25 0.25 {}
