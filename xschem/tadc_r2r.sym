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
L 4 260 0 260 260 {}
L 4 260 260 0 260 {}
L 4 0 260 0 0 {}
B 5 -22.5 37.5 -17.5 42.5 {name=LEG7 dir=inout}
L 4 -20 40 0 40 {}
T {LEG7} 5 32 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=LEG6 dir=inout}
L 4 -20 80 0 80 {}
T {LEG6} 5 72 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=LEG5 dir=inout}
L 4 -20 120 0 120 {}
T {LEG5} 5 112 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=LEG4 dir=inout}
L 4 -20 160 0 160 {}
T {LEG4} 5 152 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=LEG3 dir=inout}
L 4 -20 200 0 200 {}
T {LEG3} 5 192 0 0 0.2 0.2 {}
B 5 -22.5 237.5 -17.5 242.5 {name=LEG2 dir=inout}
L 4 -20 240 0 240 {}
T {LEG2} 5 232 0 0 0.2 0.2 {}
B 5 277.5 37.5 282.5 42.5 {name=LEG1 dir=inout}
L 4 260 40 280 40 {}
T {LEG1} 255 32 0 1 0.2 0.2 {}
B 5 277.5 77.5 282.5 82.5 {name=LEG0 dir=inout}
L 4 260 80 280 80 {}
T {LEG0} 255 72 0 1 0.2 0.2 {}
B 5 277.5 117.5 282.5 122.5 {name=TERM dir=inout}
L 4 260 120 280 120 {}
T {TERM} 255 112 0 1 0.2 0.2 {}
B 5 277.5 157.5 282.5 162.5 {name=OUT dir=inout}
L 4 260 160 280 160 {}
T {OUT} 255 152 0 1 0.2 0.2 {}
B 5 277.5 197.5 282.5 202.5 {name=VSSA dir=inout}
L 4 260 200 280 200 {}
T {VSSA} 255 192 0 1 0.2 0.2 {}
T {tadc_r2r} 10 270 0 0 0.25 0.25 {}
T {@name} 10 -25 0 0 0.25 0.25 {}
