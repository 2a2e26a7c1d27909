v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 -60 50 {}
L 4 -60 -50 60 0 {}
L 4 -60 50 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -42 {}
L 4 20 -60 20 -25 {}
L 4 -20 60 -20 42 {}
L 4 20 60 20 25 {}
L 4 40 60 40 9 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdda dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=pd_a dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=vbp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 37.5 57.5 42.5 62.5 {name=gb dir=out}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} 30 -40 0 0 0.2 0.2 {}
T {+} -55 -28 0 0 0.2 0.2 {}
T {-} -55 12 0 0 0.2 0.2 {}
T {vdda} -18 -40 0 0 0.12 0.12 {}
T {vbp} 22 -35 0 0 0.12 0.12 {}
T {vss} -18 30 0 0 0.12 0.12 {}
T {pd_a} 22 20 0 0 0.12 0.12 {}
T {gb} 42 45 0 0 0.12 0.12 {}
