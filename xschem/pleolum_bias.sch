v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pleolum_bias.sch  PTAT beta-multiplier bias, dV reference and bias lines} 0 -780 0 0 0.4 0.4 {}
L 4 0 -740 2900 -740 {}
C {devices/iopin.sym} 60 -680 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 60 -650 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -620 0 0 {name=p3 lab=pd_a}
C {devices/opin.sym} 60 -590 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 60 -560 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 60 -530 0 0 {name=p6 lab=vlo}
C {devices/opin.sym} 60 -500 0 0 {name=p7 lab=vhi}
T {power-down header, inverter and clamps} 240 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -560 0 0 {name=MH
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -590 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 260 -560 0 0 {name=l2 lab=pd_a}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l3 lab=vddb}
C {devices/lab_pin.sym} 300 -560 0 1 {name=l4 lab=vdda}
T {header, low drop} 240 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -560 0 0 {name=MIP
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -590 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l6 lab=pd_a}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l7 lab=pd_b}
C {devices/lab_pin.sym} 540 -560 0 1 {name=l8 lab=vdda}
T {pd_a inverter} 480 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -560 0 0 {name=MIN
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -590 0 1 {name=l9 lab=pd_b}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l10 lab=pd_a}
C {devices/lab_pin.sym} 780 -530 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 780 -560 0 1 {name=l12 lab=vss}
T {pd_a inverter} 720 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=MKI
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l14 lab=pd_b}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l15 lab=vpi}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l16 lab=vdda}
T {mirror gate to vdda in sleep} 960 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -560 0 0 {name=MKP
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1220 -560 0 0 {name=l18 lab=pd_b}
C {devices/lab_pin.sym} 1260 -530 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l20 lab=vdda}
T {vbp to vdda in sleep} 1200 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -560 0 0 {name=MKN
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -590 0 1 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 1460 -560 0 0 {name=l22 lab=pd_a}
C {devices/lab_pin.sym} 1500 -530 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1500 -560 0 1 {name=l24 lab=vss}
T {vbn to vss in sleep} 1440 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -560 0 0 {name=MKL
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -590 0 1 {name=l25 lab=vlo}
C {devices/lab_pin.sym} 1700 -560 0 0 {name=l26 lab=pd_a}
C {devices/lab_pin.sym} 1740 -530 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1740 -560 0 1 {name=l28 lab=vss}
T {vlo to vss in sleep} 1680 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -560 0 0 {name=MKH
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -590 0 1 {name=l29 lab=vhi}
C {devices/lab_pin.sym} 1940 -560 0 0 {name=l30 lab=pd_a}
C {devices/lab_pin.sym} 1980 -530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1980 -560 0 1 {name=l32 lab=vss}
T {vhi to vss in sleep} 1920 -515 0 0 0.2 0.2 {}
T {PMOS mirror, four-high stacks of matched units} 240 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -300 0 0 {name=M3a
L=16
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -330 0 1 {name=lm1 lab=vddb}
C {devices/lab_pin.sym} 260 -300 0 0 {name=lm2 lab=vpi}
C {devices/lab_pin.sym} 300 -270 0 1 {name=lm3 lab=m3_1}
C {devices/lab_pin.sym} 300 -300 0 1 {name=lm4 lab=vdda}
T {long L, low gate area} 240 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 0 {name=M3b
L=16
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -330 0 1 {name=lm5 lab=m3_1}
C {devices/lab_pin.sym} 500 -300 0 0 {name=lm6 lab=vpi}
C {devices/lab_pin.sym} 540 -270 0 1 {name=lm7 lab=m3_2}
C {devices/lab_pin.sym} 540 -300 0 1 {name=lm8 lab=vdda}
T {long L, low gate area} 480 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=M3c
L=16
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -330 0 1 {name=lm9 lab=m3_2}
C {devices/lab_pin.sym} 740 -300 0 0 {name=lm10 lab=vpi}
C {devices/lab_pin.sym} 780 -270 0 1 {name=lm11 lab=m3_3}
C {devices/lab_pin.sym} 780 -300 0 1 {name=lm12 lab=vdda}
T {long L, low gate area} 720 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M3d
L=16
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=lm13 lab=m3_3}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lm14 lab=vpi}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=lm15 lab=vpi}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=lm16 lab=vdda}
T {long L, low gate area} 960 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -300 0 0 {name=M4a
L=16
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=lm17 lab=vddb}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=lm18 lab=vpi}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=lm19 lab=m4_1}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=lm20 lab=vdda}
T {long L, low gate area} 1200 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -300 0 0 {name=M4b
L=16
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=lm21 lab=m4_1}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=lm22 lab=vpi}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=lm23 lab=m4_2}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=lm24 lab=vdda}
T {long L, low gate area} 1440 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -300 0 0 {name=M4c
L=16
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -330 0 1 {name=lm25 lab=m4_2}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=lm26 lab=vpi}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=lm27 lab=m4_3}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=lm28 lab=vdda}
T {long L, low gate area} 1680 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -300 0 0 {name=M4d
L=16
W=3
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -330 0 1 {name=lm29 lab=m4_3}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=lm30 lab=vpi}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=lm31 lab=vhi}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=lm32 lab=vdda}
T {long L, low gate area} 1920 -255 0 0 0.2 0.2 {}
T {beta-multiplier core, K = 8, cascoded K side} 240 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -40 0 0 {name=M1
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l57 lab=vlo}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l58 lab=vlo}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l60 lab=vss}
T {weak inversion, large area} 240 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -40 0 0 {name=MK
L=1
W=64
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l61 lab=vpi}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l63 lab=n2}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l64 lab=vss}
T {wide cascode, holds M2 drain} 480 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -40 0 0 {name=M2a
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l65 lab=n2}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l66 lab=vlo}
C {devices/lab_pin.sym} 780 -10 0 1 {name=l67 lab=nr}
C {devices/lab_pin.sym} 780 -40 0 1 {name=l68 lab=vss}
T {K = 8 units of M1} 720 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=M2b
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l69 lab=n2}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l70 lab=vlo}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l71 lab=nr}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l72 lab=vss}
T {K = 8 units of M1} 960 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -40 0 0 {name=M2c
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l73 lab=n2}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l74 lab=vlo}
C {devices/lab_pin.sym} 1260 -10 0 1 {name=l75 lab=nr}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l76 lab=vss}
T {K = 8 units of M1} 1200 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -40 0 0 {name=M2d
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l77 lab=n2}
C {devices/lab_pin.sym} 1460 -40 0 0 {name=l78 lab=vlo}
C {devices/lab_pin.sym} 1500 -10 0 1 {name=l79 lab=nr}
C {devices/lab_pin.sym} 1500 -40 0 1 {name=l80 lab=vss}
T {K = 8 units of M1} 1440 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -40 0 0 {name=M2e
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -70 0 1 {name=l81 lab=n2}
C {devices/lab_pin.sym} 1700 -40 0 0 {name=l82 lab=vlo}
C {devices/lab_pin.sym} 1740 -10 0 1 {name=l83 lab=nr}
C {devices/lab_pin.sym} 1740 -40 0 1 {name=l84 lab=vss}
T {K = 8 units of M1} 1680 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -40 0 0 {name=M2f
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l85 lab=n2}
C {devices/lab_pin.sym} 1940 -40 0 0 {name=l86 lab=vlo}
C {devices/lab_pin.sym} 1980 -10 0 1 {name=l87 lab=nr}
C {devices/lab_pin.sym} 1980 -40 0 1 {name=l88 lab=vss}
T {K = 8 units of M1} 1920 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=M2g
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l89 lab=n2}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l90 lab=vlo}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l91 lab=nr}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l92 lab=vss}
T {K = 8 units of M1} 2160 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -40 0 0 {name=M2h
L=6
W=12
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 -70 0 1 {name=l93 lab=n2}
C {devices/lab_pin.sym} 2420 -40 0 0 {name=l94 lab=vlo}
C {devices/lab_pin.sym} 2460 -10 0 1 {name=l95 lab=nr}
C {devices/lab_pin.sym} 2460 -40 0 1 {name=l96 lab=vss}
T {K = 8 units of M1} 2400 5 0 0 0.2 0.2 {}
T {bias lines, unit devices at I_B / 5} 240 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 220 0 0 {name=MC1
L=6
W=3.1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 190 0 1 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 260 220 0 0 {name=l98 lab=vlo}
C {devices/lab_pin.sym} 300 250 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 300 220 0 1 {name=l100 lab=vss}
T {small gate keeps vlo fast} 240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 220 0 0 {name=MBP
L=8
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l117 lab=vdda}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l118 lab=vbp}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l119 lab=vbp}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l120 lab=vdda}
T {unit pfet diode} 1440 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 220 0 0 {name=MBC
L=8
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 190 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l122 lab=vbp}
C {devices/lab_pin.sym} 1740 250 0 1 {name=l123 lab=vbn}
C {devices/lab_pin.sym} 1740 220 0 1 {name=l124 lab=vdda}
T {unit copy into vbn} 1680 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 220 0 0 {name=MBN
L=8
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 190 0 1 {name=l125 lab=vbn}
C {devices/lab_pin.sym} 1940 220 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 1980 250 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1980 220 0 1 {name=l128 lab=vss}
T {unit nfet diode} 1920 265 0 0 0.2 0.2 {}
T {R_B, R_DV and start-up} 240 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 480 0 0 {name=RB
L=740
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 450 0 1 {name=l129 lab=nr}
C {devices/lab_pin.sym} 280 510 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 260 480 0 0 {name=l131 lab=vss}
T {sets I_B} 240 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 480 0 0 {name=RDV
L=5746
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 450 0 1 {name=l132 lab=vhi}
C {devices/lab_pin.sym} 520 510 0 1 {name=l133 lab=vlo}
C {devices/lab_pin.sym} 500 480 0 0 {name=l134 lab=vss}
T {sets dV, same type as RB} 480 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 480 0 0 {name=MSP
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 450 0 1 {name=l135 lab=vdda}
C {devices/lab_pin.sym} 740 480 0 0 {name=l136 lab=pd_b}
C {devices/lab_pin.sym} 780 510 0 1 {name=l137 lab=st}
C {devices/lab_pin.sym} 780 480 0 1 {name=l138 lab=vdda}
T {precharges st in sleep} 720 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MSN
L=1
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l139 lab=st}
C {devices/lab_pin.sym} 980 480 0 0 {name=l140 lab=vlo}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l142 lab=vss}
T {drops st once vlo is up} 960 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 480 0 0 {name=MST
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l143 lab=vpi}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l144 lab=st}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l145 lab=sk1}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l146 lab=vss}
T {start-up pull on mirror} 1200 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 480 0 0 {name=MSS
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l147 lab=sk1}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l148 lab=pd_b}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l149 lab=sk2}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l150 lab=vss}
T {no path in sleep} 1440 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 480 0 0 {name=RK
L=1100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l151 lab=sk2}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l153 lab=vss}
T {sets start-up landing} 1680 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 480 0 0 {name=MBY
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 450 0 1 {name=l154 lab=vhi}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l155 lab=st}
C {devices/lab_pin.sym} 1980 510 0 1 {name=l156 lab=vlo}
C {devices/lab_pin.sym} 1980 480 0 1 {name=l157 lab=vss}
T {shorts R_DV at start} 1920 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=MSV
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l158 lab=vbp}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l159 lab=st}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l160 lab=sv1}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l161 lab=vss}
T {ties vbp to MR at start} 2160 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 480 0 0 {name=MSW
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 450 0 1 {name=l162 lab=sv3}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l163 lab=pd_b}
C {devices/lab_pin.sym} 2460 510 0 1 {name=l164 lab=sv2}
C {devices/lab_pin.sym} 2460 480 0 1 {name=l165 lab=vss}
T {no path in sleep} 2400 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2680 480 0 0 {name=RV
L=1200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2680 450 0 1 {name=l166 lab=sv2}
C {devices/lab_pin.sym} 2680 510 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2660 480 0 0 {name=l168 lab=vss}
T {sets vbp pull current} 2640 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 220 0 0 {name=MR[7:0]
L=8
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 190 0 1 {name=l301 lab=vdda}
C {devices/lab_pin.sym} 2180 220 0 0 {name=l302 lab=sv1}
C {devices/lab_pin.sym} 2220 250 0 1 {name=l303 lab=sv1}
C {devices/lab_pin.sym} 2220 220 0 1 {name=l304 lab=vdda}
T {8 units, holds unit density} 2160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 220 0 0 {name=MSX
L=1
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 190 0 1 {name=l305 lab=sv1}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l306 lab=st}
C {devices/lab_pin.sym} 2460 250 0 1 {name=l307 lab=sv3}
C {devices/lab_pin.sym} 2460 220 0 1 {name=l308 lab=vss}
T {ends pull with st} 2400 265 0 0 0.2 0.2 {}
T {estimated wire loads} 240 650 0 0 0.3 0.3 {}
C {devices/capa.sym} 280 740 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 280 710 0 1 {name=l169 lab=vpi}
C {devices/lab_pin.sym} 280 770 0 1 {name=l170 lab=vss}
C {devices/capa.sym} 440 740 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 440 710 0 1 {name=l171 lab=vbp}
C {devices/lab_pin.sym} 440 770 0 1 {name=l172 lab=vss}
C {devices/capa.sym} 600 740 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 600 710 0 1 {name=l173 lab=vbn}
C {devices/lab_pin.sym} 600 770 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 760 740 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 760 710 0 1 {name=l175 lab=vlo}
C {devices/lab_pin.sym} 760 770 0 1 {name=l176 lab=vss}
C {devices/capa.sym} 920 740 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 920 710 0 1 {name=l177 lab=vhi}
C {devices/lab_pin.sym} 920 770 0 1 {name=l178 lab=vss}
T {st is precharged high in sleep. On release MST pulls the mirror gate down through RK and MBY} 240 860 0 0 0.3 0.3 {}
T {shorts R_DV, so both sides of the loop charge at once. MSN drops st once vlo is up.} 240 890 0 0 0.3 0.3 {}
T {While st is high, MSV also joins vbp to the diode MR, so RV pulls vbp with the OTA units} 240 920 0 0 0.3 0.3 {}
T {near their unit current. A bare pull would drive each unit to about 500 nA.} 240 950 0 0 0.3 0.3 {}
