v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd_a dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=vbp dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=vbn dir=out}
B 5 77.5 7.5 82.5 12.5 {name=vlo dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vhi dir=out}
T {@symname} -55 -80 0 0 0.2 0.2 {}
T {@name} 5 65 0 0 0.2 0.2 {}
T {vdda} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {pd_a} -55 -5 0 0 0.15 0.15 {}
T {vbp} 55 -35 0 1 0.15 0.15 {}
T {vbn} 55 -15 0 1 0.15 0.15 {}
T {vlo} 55 5 0 1 0.15 0.15 {}
T {vhi} 55 25 0 1 0.15 0.15 {}
