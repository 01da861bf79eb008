v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 260 0 {}
L 4 260 0 260 140 {}
L 4 260 140 0 140 {}
L 4 0 140 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=PD dir=inout}
L 4 -20 40 0 40 {}
T {PD} 5 32 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=PDA dir=inout}
L 4 -20 80 0 80 {}
T {PDA} 5 72 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=PDB dir=inout}
L 4 -20 120 0 120 {}
T {PDB} 5 112 0 0 0.2 0.2 {}
B 5 277.5 37.5 282.5 42.5 {name=VDDX dir=inout}
L 4 260 40 280 40 {}
T {VDDX} 255 32 0 1 0.2 0.2 {}
B 5 277.5 77.5 282.5 82.5 {name=VDDA dir=inout}
L 4 260 80 280 80 {}
T {VDDA} 255 72 0 1 0.2 0.2 {}
B 5 277.5 117.5 282.5 122.5 {name=VSSA dir=inout}
L 4 260 120 280 120 {}
T {VSSA} 255 112 0 1 0.2 0.2 {}
T {tadc_header} 10 150 0 0 0.25 0.25 {}
T {@name} 10 -25 0 0 0.25 0.25 {}
