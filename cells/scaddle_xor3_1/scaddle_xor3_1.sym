v {xschem version=3.4.7 file_version=1.2
*======================================================================
* scaddle_xor3_1.sym    Symbol of the drive-1 three-input XOR
*======================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {XOR3} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {A} -35 -26 0 0 0.2 0.2 {}
T {B} -35 -6 0 0 0.2 0.2 {}
T {C} -35 14 0 0 0.2 0.2 {}
T {X} 35 -6 0 1 0.2 0.2 {}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@symname} 5 45 0 0 0.2 0.2 {}
