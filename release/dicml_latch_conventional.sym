v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** dicml_latch_conventional: subckt from the cell netlist (dicml_latch_conventional.spice), .include it"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -40 60 -40 {}
L 4 40 -20 60 -20 {}
L 4 -60 40 -40 40 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=D dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=DB dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=CK dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=CKB dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=Q dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=QB dir=out}
B 5 -62.5 37.5 -57.5 42.5 {name=VBN dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
T {D} -36 -46 0 0 0.2 0.2 {}
T {DB} -36 -26 0 0 0.2 0.2 {}
T {CK} -36 -6 0 0 0.2 0.2 {}
T {CKB} -36 14 0 0 0.2 0.2 {}
T {Q} 36 -46 0 1 0.2 0.2 {}
T {QB} 36 -26 0 1 0.2 0.2 {}
T {VBN} -36 34 0 0 0.2 0.2 {}
T {VDD} -26 -56 1 0 0.2 0.2 {}
T {VSS} -14 56 3 0 0.2 0.2 {}
T {@symname} -40 64 0 0 0.25 0.25 {}
T {@name} -40 -86 0 0 0.25 0.25 {}
