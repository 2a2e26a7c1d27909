v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 40 -70 40 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdda dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=pd_a dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=vbn dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 37.5 -72.5 42.5 -67.5 {name=force_n dir=in}
T {@symname} -55 -65 0 0 0.2 0.2 {}
T {@name} 5 55 0 0 0.2 0.2 {}
T {inp} -55 -35 0 0 0.15 0.15 {}
T {inn} -55 -15 0 0 0.15 0.15 {}
T {vbn} -55 5 0 0 0.15 0.15 {}
T {pd_a} -55 25 0 0 0.15 0.15 {}
T {out} 55 -5 0 1 0.15 0.15 {}
T {vdda} 5 -48 0 0 0.15 0.15 {}
T {vss} 5 35 0 0 0.15 0.15 {}
T {force_n} 44 -68 0 0 0.15 0.15 {}
