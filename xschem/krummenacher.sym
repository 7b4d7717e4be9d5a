v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
L 7 -80 -60 -70 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN dir=inout}
T {IN} -65 -66 0 0 0.15 0.15 {}
L 7 -80 -40 -70 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OUT dir=inout}
T {OUT} -65 -46 0 0 0.15 0.15 {}
L 7 -80 -20 -70 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VFBK dir=inout}
T {VFBK} -65 -26 0 0 0.15 0.15 {}
L 7 -80 0 -70 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBKRUM dir=inout}
T {VBKRUM} -65 -6 0 0 0.15 0.15 {}
L 7 -80 20 -70 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDDA dir=inout}
T {VDDA} -65 14 0 0 0.15 0.15 {}
L 7 -80 40 -70 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VSS} -65 34 0 0 0.15 0.15 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
