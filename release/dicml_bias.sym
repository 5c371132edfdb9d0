v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** dicml_bias: subckt from the cell netlist (dicml_bias.spice), .include it"
}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 40 -100 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -100 {}
L 4 -60 -80 -40 -80 {}
L 4 40 -80 60 -80 {}
L 4 40 -60 60 -60 {}
L 4 40 -40 60 -40 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
L 4 40 40 60 40 {}
L 4 40 60 60 60 {}
L 4 -20 -120 -20 -100 {}
L 4 -20 80 -20 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=IREF dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=VBN0 dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=VBN1 dir=out}
B 5 57.5 -42.5 62.5 -37.5 {name=VBN2 dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=VBN3 dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=VBN4 dir=out}
B 5 57.5 17.5 62.5 22.5 {name=VBN5 dir=out}
B 5 57.5 37.5 62.5 42.5 {name=VBN6 dir=out}
B 5 57.5 57.5 62.5 62.5 {name=VBN7 dir=out}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDD dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
T {IREF} -36 -86 0 0 0.2 0.2 {}
T {VBN0} 36 -86 0 1 0.2 0.2 {}
T {VBN1} 36 -66 0 1 0.2 0.2 {}
T {VBN2} 36 -46 0 1 0.2 0.2 {}
T {VBN3} 36 -26 0 1 0.2 0.2 {}
T {VBN4} 36 -6 0 1 0.2 0.2 {}
T {VBN5} 36 14 0 1 0.2 0.2 {}
T {VBN6} 36 34 0 1 0.2 0.2 {}
T {VBN7} 36 54 0 1 0.2 0.2 {}
T {VDD} -26 -96 1 0 0.2 0.2 {}
T {VSS} -14 76 3 0 0.2 0.2 {}
T {@symname} -40 84 0 0 0.25 0.25 {}
T {@name} -40 -126 0 0 0.25 0.25 {}
