v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================
pleolum_comp.sch -- continuous-time comparator with hysteresis
==============================================} 0 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -740 0 0 {name=p3 lab=pd_a}
C {devices/ipin.sym} 40 -710 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 40 -680 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 40 -650 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 40 -620 0 0 {name=p7 lab=out}
C {devices/ipin.sym} 40 -590 0 0 {name=p8 lab=force_n}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M1a
L=8
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 1 {name=lM1a_t lab=tail}
C {devices/lab_pin.sym} 180 -600 0 0 {name=lM1a_g lab=vbn}
C {devices/lab_pin.sym} 220 -570 0 1 {name=lM1a_b lab=vss}
C {devices/lab_pin.sym} 220 -600 0 1 {name=lM1a_k lab=vss}
T {unit sinks, 71 nA tail} 140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -600 0 0 {name=M1b
L=8
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -630 0 1 {name=lM1b_t lab=tail}
C {devices/lab_pin.sym} 500 -600 0 0 {name=lM1b_g lab=vbn}
C {devices/lab_pin.sym} 540 -570 0 1 {name=lM1b_b lab=vss}
C {devices/lab_pin.sym} 540 -600 0 1 {name=lM1b_k lab=vss}
T {unit sinks, 71 nA tail} 460 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -600 0 0 {name=M1c
L=8
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -630 0 1 {name=lM1c_t lab=tail}
C {devices/lab_pin.sym} 820 -600 0 0 {name=lM1c_g lab=vbn}
C {devices/lab_pin.sym} 860 -570 0 1 {name=lM1c_b lab=vss}
C {devices/lab_pin.sym} 860 -600 0 1 {name=lM1c_k lab=vss}
T {unit sinks, 71 nA tail} 780 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -600 0 0 {name=M1d
L=8
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -630 0 1 {name=lM1d_t lab=tail}
C {devices/lab_pin.sym} 1140 -600 0 0 {name=lM1d_g lab=vbn}
C {devices/lab_pin.sym} 1180 -570 0 1 {name=lM1d_b lab=vss}
C {devices/lab_pin.sym} 1180 -600 0 1 {name=lM1d_k lab=vss}
T {unit sinks, 71 nA tail} 1100 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -600 0 0 {name=M1e
L=8
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=lM1e_t lab=tail}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=lM1e_g lab=vbn}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=lM1e_b lab=vss}
C {devices/lab_pin.sym} 1500 -600 0 1 {name=lM1e_k lab=vss}
T {unit sinks, 71 nA tail} 1420 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=M2
L=3
W=4
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=lM2_t lab=d1}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=lM2_g lab=inp}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=lM2_b lab=tail}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=lM2_k lab=vss}
T {weak inversion, L=3 for matching} 1740 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=M3
L=3
W=4
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 0 1 {name=lM3_t lab=d2}
C {devices/lab_pin.sym} 180 -340 0 0 {name=lM3_g lab=inn}
C {devices/lab_pin.sym} 220 -310 0 1 {name=lM3_b lab=tail}
C {devices/lab_pin.sym} 220 -340 0 1 {name=lM3_k lab=vss}
T {weak inversion, L=3 for matching} 140 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -340 0 0 {name=M4
L=7
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -370 0 1 {name=lM4_t lab=vdda}
C {devices/lab_pin.sym} 500 -340 0 0 {name=lM4_g lab=d1}
C {devices/lab_pin.sym} 540 -310 0 1 {name=lM4_b lab=d1}
C {devices/lab_pin.sym} 540 -340 0 1 {name=lM4_k lab=vdda}
T {long narrow lvt: low gm, matching} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -340 0 0 {name=M5
L=7
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -370 0 1 {name=lM5_t lab=vdda}
C {devices/lab_pin.sym} 820 -340 0 0 {name=lM5_g lab=d2}
C {devices/lab_pin.sym} 860 -310 0 1 {name=lM5_b lab=d2}
C {devices/lab_pin.sym} 860 -340 0 1 {name=lM5_k lab=vdda}
T {long narrow lvt: low gm, matching} 780 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -340 0 0 {name=M6
L=10.5
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=lM6_t lab=vdda}
C {devices/lab_pin.sym} 1140 -340 0 0 {name=lM6_g lab=d2}
C {devices/lab_pin.sym} 1180 -310 0 1 {name=lM6_b lab=d1}
C {devices/lab_pin.sym} 1180 -340 0 1 {name=lM6_k lab=vdda}
T {longer L sets feedback ratio} 1100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -340 0 0 {name=M7
L=10.5
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=lM7_t lab=vdda}
C {devices/lab_pin.sym} 1460 -340 0 0 {name=lM7_g lab=d1}
C {devices/lab_pin.sym} 1500 -310 0 1 {name=lM7_b lab=d2}
C {devices/lab_pin.sym} 1500 -340 0 1 {name=lM7_k lab=vdda}
T {longer L sets feedback ratio} 1420 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -340 0 0 {name=M8
L=0.5
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=lM8_t lab=d1}
C {devices/lab_pin.sym} 1780 -340 0 0 {name=lM8_g lab=out}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=lM8_b lab=hs}
C {devices/lab_pin.sym} 1820 -340 0 1 {name=lM8_k lab=vss}
T {steers hysteresis current} 1740 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M9
L=0.5
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -110 0 1 {name=lM9_t lab=d2}
C {devices/lab_pin.sym} 180 -80 0 0 {name=lM9_g lab=x}
C {devices/lab_pin.sym} 220 -50 0 1 {name=lM9_b lab=hs}
C {devices/lab_pin.sym} 220 -80 0 1 {name=lM9_k lab=vss}
T {steers hysteresis current} 140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -80 0 0 {name=M10a
L=20
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -110 0 1 {name=lM10a_t lab=hs}
C {devices/lab_pin.sym} 500 -80 0 0 {name=lM10a_g lab=vbn}
C {devices/lab_pin.sym} 540 -50 0 1 {name=lM10a_b lab=h1}
C {devices/lab_pin.sym} 540 -80 0 1 {name=lM10a_k lab=vss}
T {stack of sinks, about 1.4 nA} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -80 0 0 {name=M10b
L=20
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -110 0 1 {name=lM10b_t lab=h1}
C {devices/lab_pin.sym} 820 -80 0 0 {name=lM10b_g lab=vbn}
C {devices/lab_pin.sym} 860 -50 0 1 {name=lM10b_b lab=h2}
C {devices/lab_pin.sym} 860 -80 0 1 {name=lM10b_k lab=vss}
T {stack of sinks, about 1.4 nA} 780 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -80 0 0 {name=M10c
L=20
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -110 0 1 {name=lM10c_t lab=h2}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=lM10c_g lab=vbn}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=lM10c_b lab=h3}
C {devices/lab_pin.sym} 1180 -80 0 1 {name=lM10c_k lab=vss}
T {stack of sinks, about 1.4 nA} 1100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -80 0 0 {name=M10d
L=20
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=lM10d_t lab=h3}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=lM10d_g lab=vbn}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=lM10d_b lab=h4}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=lM10d_k lab=vss}
T {stack of sinks, about 1.4 nA} 1420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=M10e
L=20
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=lM10e_t lab=h4}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=lM10e_g lab=vbn}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=lM10e_b lab=vss}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=lM10e_k lab=vss}
T {stack of sinks, about 1.4 nA} 1740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 180 0 0 {name=M11
L=4
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 150 0 1 {name=lM11_t lab=vdda}
C {devices/lab_pin.sym} 180 180 0 0 {name=lM11_g lab=d2}
C {devices/lab_pin.sym} 220 210 0 1 {name=lM11_b lab=x}
C {devices/lab_pin.sym} 220 180 0 1 {name=lM11_k lab=vdda}
T {small gate: light load on d2} 140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 0 {name=M12a
L=8
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 150 0 1 {name=lM12a_t lab=x}
C {devices/lab_pin.sym} 500 180 0 0 {name=lM12a_g lab=vbn}
C {devices/lab_pin.sym} 540 210 0 1 {name=lM12a_b lab=vss}
C {devices/lab_pin.sym} 540 180 0 1 {name=lM12a_k lab=vss}
T {unit sinks, 28 nA} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 180 0 0 {name=M12b
L=8
W=0.5
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 150 0 1 {name=lM12b_t lab=x}
C {devices/lab_pin.sym} 820 180 0 0 {name=lM12b_g lab=vbn}
C {devices/lab_pin.sym} 860 210 0 1 {name=lM12b_b lab=vss}
C {devices/lab_pin.sym} 860 180 0 1 {name=lM12b_k lab=vss}
T {unit sinks, 28 nA} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 180 0 0 {name=M13
L=0.5
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 150 0 1 {name=lM13_t lab=vdda}
C {devices/lab_pin.sym} 1140 180 0 0 {name=lM13_g lab=x}
C {devices/lab_pin.sym} 1180 210 0 1 {name=lM13_b lab=out}
C {devices/lab_pin.sym} 1180 180 0 1 {name=lM13_k lab=vdda}
T {standard Vt: no leak at ff} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 180 0 0 {name=M14
L=0.5
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 150 0 1 {name=lM14_t lab=out}
C {devices/lab_pin.sym} 1460 180 0 0 {name=lM14_g lab=x}
C {devices/lab_pin.sym} 1500 210 0 1 {name=lM14_b lab=ns}
C {devices/lab_pin.sym} 1500 180 0 1 {name=lM14_k lab=vss}
T {small load on x} 1420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 0 {name=M15
L=8
W=1
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 150 0 1 {name=lM15_t lab=ns}
C {devices/lab_pin.sym} 1780 180 0 0 {name=lM15_g lab=vbn}
C {devices/lab_pin.sym} 1820 210 0 1 {name=lM15_b lab=vss}
C {devices/lab_pin.sym} 1820 180 0 1 {name=lM15_k lab=vss}
T {starved: crowbar 28 nA at most} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M16
L=1
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 410 0 1 {name=lM16_t lab=x}
C {devices/lab_pin.sym} 180 440 0 0 {name=lM16_g lab=out}
C {devices/lab_pin.sym} 220 470 0 1 {name=lM16_b lab=fs}
C {devices/lab_pin.sym} 220 440 0 1 {name=lM16_k lab=vss}
T {snaps x once out rises} 140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=M17
L=16
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 410 0 1 {name=lM17_t lab=fs}
C {devices/lab_pin.sym} 500 440 0 0 {name=lM17_g lab=vbn}
C {devices/lab_pin.sym} 540 470 0 1 {name=lM17_b lab=vss}
C {devices/lab_pin.sym} 540 440 0 1 {name=lM17_k lab=vss}
T {bounds the snap current} 460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=M18
L=1
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 410 0 1 {name=lM18_t lab=vdda}
C {devices/lab_pin.sym} 820 440 0 0 {name=lM18_g lab=pd_a}
C {devices/lab_pin.sym} 860 470 0 1 {name=lM18_b lab=pd_b}
C {devices/lab_pin.sym} 860 440 0 1 {name=lM18_k lab=vdda}
T {long L: leakage at ff 70 C} 780 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 440 0 0 {name=M19
L=1
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 410 0 1 {name=lM19_t lab=pd_b}
C {devices/lab_pin.sym} 1140 440 0 0 {name=lM19_g lab=pd_a}
C {devices/lab_pin.sym} 1180 470 0 1 {name=lM19_b lab=vss}
C {devices/lab_pin.sym} 1180 440 0 1 {name=lM19_k lab=vss}
T {pd_a inverter} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 440 0 0 {name=M20
L=1
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 410 0 1 {name=lM20_t lab=vdda}
C {devices/lab_pin.sym} 1460 440 0 0 {name=lM20_g lab=pd_b}
C {devices/lab_pin.sym} 1500 470 0 1 {name=lM20_b lab=d1}
C {devices/lab_pin.sym} 1500 440 0 1 {name=lM20_k lab=vdda}
T {clamps d1 high in sleep} 1420 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M21
L=1
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 410 0 1 {name=lM21_t lab=vdda}
C {devices/lab_pin.sym} 1780 440 0 0 {name=lM21_g lab=pd_b}
C {devices/lab_pin.sym} 1820 470 0 1 {name=lM21_b lab=d2}
C {devices/lab_pin.sym} 1820 440 0 1 {name=lM21_k lab=vdda}
T {clamps d2 high in sleep} 1740 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M22
L=1
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 670 0 1 {name=lM22_t lab=vdda}
C {devices/lab_pin.sym} 180 700 0 0 {name=lM22_g lab=pd_b}
C {devices/lab_pin.sym} 220 730 0 1 {name=lM22_b lab=x}
C {devices/lab_pin.sym} 220 700 0 1 {name=lM22_k lab=vdda}
T {clamps x high in sleep} 140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=M23
L=1
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 670 0 1 {name=lM23_t lab=out}
C {devices/lab_pin.sym} 500 700 0 0 {name=lM23_g lab=pd_a}
C {devices/lab_pin.sym} 540 730 0 1 {name=lM23_b lab=vss}
C {devices/lab_pin.sym} 540 700 0 1 {name=lM23_k lab=vss}
T {out clamp to vss} 460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 700 0 0 {name=M24
L=1
W=0.42
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 670 0 1 {name=lM24_t lab=vdda}
C {devices/lab_pin.sym} 820 700 0 0 {name=lM24_g lab=force_n}
C {devices/lab_pin.sym} 860 730 0 1 {name=lM24_b lab=d2}
C {devices/lab_pin.sym} 860 700 0 1 {name=lM24_k lab=vdda}
T {over range: lifts d2, M16 latches} 780 760 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 200 1060 0 0 {name=C1 gnd=vss value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 200 1050 0 0 {name=lc1 lab=d1}
C {devices/parax_cap.sym} 360 1060 0 0 {name=C2 gnd=vss value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 360 1050 0 0 {name=lc2 lab=d2}
C {devices/parax_cap.sym} 520 1060 0 0 {name=C3 gnd=vss value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 520 1050 0 0 {name=lc3 lab=x}
C {devices/parax_cap.sym} 680 1060 0 0 {name=C4 gnd=vss value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 680 1050 0 0 {name=lc4 lab=tail}
C {devices/parax_cap.sym} 840 1060 0 0 {name=C5 gnd=vss value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 840 1050 0 0 {name=lc5 lab=out}
T {wire load estimates} 200 1100 0 0 0.2 0.2 {}
T {force_n is the OTA's boost gate, which falls when the integrator can no longer hold its input at VLO.} 200 1160 0 0 0.3 0.3 {}
T {M24 then lifts d2 and the output reports a trip, so a photocurrent beyond the OTA's drive reads} 200 1190 0 0 0.3 0.3 {}
T {as over range (CODE 0) instead of dark. It acts about 0.9 V below vdda, and force_n sits within} 200 1220 0 0 0.3 0.3 {}
T {0.1 V of vdda while the integrator holds its input.} 200 1250 0 0 0.3 0.3 {}
