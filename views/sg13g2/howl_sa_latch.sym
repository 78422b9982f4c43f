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
L 4 80 0 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 0 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=inout}
T {INP} -75 16 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=inout}
T {INN} -75 36 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CLK dir=inout}
T {CLK} -75 56 0 0 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTP dir=inout}
T {OUTP} 75 16 0 1 0 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTN dir=inout}
T {OUTN} 75 36 0 1 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
T {VDD} -75 76 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
T {VSS} -75 96 0 0 0.2 0.2 {}
T {@symname} -60 125 0 0 0.25 0.25 {}
T {@name} -60 -20 0 0 0.25 0.25 {}
