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
L 4 260 0 260 180 {}
L 4 260 180 0 180 {}
L 4 0 180 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=INP dir=inout}
L 4 -20 40 0 40 {}
T {INP} 5 32 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=INN dir=inout}
L 4 -20 80 0 80 {}
T {INN} 5 72 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=OUTP dir=inout}
L 4 -20 120 0 120 {}
T {OUTP} 5 112 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=OUTN dir=inout}
L 4 -20 160 0 160 {}
T {OUTN} 5 152 0 0 0.2 0.2 {}
B 5 277.5 37.5 282.5 42.5 {name=VBP dir=inout}
L 4 260 40 280 40 {}
T {VBP} 255 32 0 1 0.2 0.2 {}
B 5 277.5 77.5 282.5 82.5 {name=PD dir=inout}
L 4 260 80 280 80 {}
T {PD} 255 72 0 1 0.2 0.2 {}
B 5 277.5 117.5 282.5 122.5 {name=VDDA dir=inout}
L 4 260 120 280 120 {}
T {VDDA} 255 112 0 1 0.2 0.2 {}
B 5 277.5 157.5 282.5 162.5 {name=VSSA dir=inout}
L 4 260 160 280 160 {}
T {VSSA} 255 152 0 1 0.2 0.2 {}
T {tadc_preamp} 10 190 0 0 0.25 0.25 {}
T {@name} 10 -25 0 0 0.25 0.25 {}
