v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pleolum_bias.sch  PTAT beta-multiplier bias, dV reference and bias lines} 0 -780 0 0 0.4 0.4 {}
L 4 0 -740 3900 -740 {}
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
C {devices/lab_pin.sym} 300 -330 0 1 {name=l33 lab=vddb}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l34 lab=vpi}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l35 lab=m3_1}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l36 lab=vdda}
T {strong inversion, long L} 240 -255 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 540 -330 0 1 {name=l37 lab=m3_1}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l38 lab=vpi}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l39 lab=m3_2}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l40 lab=vdda}
T {strong inversion, long L} 480 -255 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 780 -330 0 1 {name=l41 lab=m3_2}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l42 lab=vpi}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l43 lab=m3_3}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l44 lab=vdda}
T {strong inversion, long L} 720 -255 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l45 lab=m3_3}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l46 lab=vpi}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l47 lab=vpi}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l48 lab=vdda}
T {drain end sets the match} 960 -255 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l49 lab=vddb}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l50 lab=vpi}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l51 lab=m4_1}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l52 lab=vdda}
T {strong inversion, long L} 1200 -255 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l53 lab=m4_1}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l54 lab=vpi}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l55 lab=m4_2}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l56 lab=vdda}
T {strong inversion, long L} 1440 -255 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1740 -330 0 1 {name=l57 lab=m4_2}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=l58 lab=vpi}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=l59 lab=m4_3}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=l60 lab=vdda}
T {strong inversion, long L} 1680 -255 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1980 -330 0 1 {name=l61 lab=m4_3}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l62 lab=vpi}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=l63 lab=vhi}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l64 lab=vdda}
T {drain end sets the match} 1920 -255 0 0 0.2 0.2 {}
T {beta-multiplier core, K = 16, cascoded K side} 240 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -40 0 0 {name=M1
L=4
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l65 lab=vlo}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l66 lab=vlo}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l68 lab=vss}
T {W/L 10 puts VLO near 0.40 V} 240 5 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 540 -70 0 1 {name=l69 lab=vpi}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l70 lab=vcas}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l71 lab=n2}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l72 lab=vss}
T {cascode, gate on the R_DV tap} 480 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -40 0 0 {name=M2[15:0]
L=4
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l73 lab=n2}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l74 lab=vlo}
C {devices/lab_pin.sym} 780 -10 0 1 {name=l75 lab=nr}
C {devices/lab_pin.sym} 780 -40 0 1 {name=l76 lab=vss}
T {K = 16 units of M1} 720 5 0 0 0.2 0.2 {}
T {bias lines, unit devices at I_B / 6} 240 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 220 0 0 {name=MC1
L=4
W=6.7
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 190 0 1 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 260 220 0 0 {name=l78 lab=vlo}
C {devices/lab_pin.sym} 300 250 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 300 220 0 1 {name=l80 lab=vss}
T {M1 copy, 14 nA unit current} 240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MBP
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
C {devices/lab_pin.sym} 540 190 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 500 220 0 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 540 250 0 1 {name=l83 lab=vbp}
C {devices/lab_pin.sym} 540 220 0 1 {name=l84 lab=vdda}
T {unit pfet diode} 480 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 220 0 0 {name=MBC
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
C {devices/lab_pin.sym} 780 190 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 740 220 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 780 250 0 1 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 780 220 0 1 {name=l88 lab=vdda}
T {unit copy into vbn} 720 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MBN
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
C {devices/lab_pin.sym} 1020 190 0 1 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 980 220 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l92 lab=vss}
T {unit nfet diode} 960 265 0 0 0.2 0.2 {}
T {R_B and R_DV, with the cascode tap on R_DV} 240 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 480 0 0 {name=RB
L=987
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 450 0 1 {name=l93 lab=nr}
C {devices/lab_pin.sym} 280 510 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 260 480 0 0 {name=l95 lab=vss}
T {sets I_B} 240 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 480 0 0 {name=RDV1
L=2072.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 450 0 1 {name=l96 lab=vcas}
C {devices/lab_pin.sym} 520 510 0 1 {name=l97 lab=vlo}
C {devices/lab_pin.sym} 500 480 0 0 {name=l98 lab=vss}
T {tap for the cascode gate} 480 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 480 0 0 {name=RDV2
L=3849.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 450 0 1 {name=l99 lab=vhi}
C {devices/lab_pin.sym} 760 510 0 1 {name=l100 lab=vcas}
C {devices/lab_pin.sym} 740 480 0 0 {name=l101 lab=vss}
T {rest of R_DV, sets dV with RDV1} 720 525 0 0 0.2 0.2 {}
T {one-shot start-up} 240 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 740 0 0 {name=MSP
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
C {devices/lab_pin.sym} 300 710 0 1 {name=l102 lab=vdda}
C {devices/lab_pin.sym} 260 740 0 0 {name=l103 lab=pd_b}
C {devices/lab_pin.sym} 300 770 0 1 {name=l104 lab=st}
C {devices/lab_pin.sym} 300 740 0 1 {name=l105 lab=vdda}
T {precharges st in sleep} 240 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 740 0 0 {name=MSN
L=4
W=5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 710 0 1 {name=l106 lab=st}
C {devices/lab_pin.sym} 500 740 0 0 {name=l107 lab=vlo}
C {devices/lab_pin.sym} 540 770 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 540 740 0 1 {name=l109 lab=vss}
T {M1 / 8, drops st near final vlo} 480 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 740 0 0 {name=MST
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
C {devices/lab_pin.sym} 780 710 0 1 {name=l110 lab=vpi}
C {devices/lab_pin.sym} 740 740 0 0 {name=l111 lab=st}
C {devices/lab_pin.sym} 780 770 0 1 {name=l112 lab=sk1}
C {devices/lab_pin.sym} 780 740 0 1 {name=l113 lab=vss}
T {pulls the mirror gate} 720 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 740 0 0 {name=MSS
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
C {devices/lab_pin.sym} 1020 710 0 1 {name=l114 lab=sk1}
C {devices/lab_pin.sym} 980 740 0 0 {name=l115 lab=pd_b}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l116 lab=sk2}
C {devices/lab_pin.sym} 1020 740 0 1 {name=l117 lab=vss}
T {no path in sleep} 960 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 740 0 0 {name=MSB
L=3
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 710 0 1 {name=l118 lab=vddb}
C {devices/lab_pin.sym} 1220 740 0 0 {name=l119 lab=vpi}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l120 lab=sb}
C {devices/lab_pin.sym} 1260 740 0 1 {name=l121 lab=vdda}
T {charges vlo once the mirror is on} 1200 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 740 0 0 {name=MSBS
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
C {devices/lab_pin.sym} 1500 710 0 1 {name=l122 lab=sb}
C {devices/lab_pin.sym} 1460 740 0 0 {name=l123 lab=st}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l124 lab=vlo}
C {devices/lab_pin.sym} 1500 740 0 1 {name=l125 lab=vss}
T {ends the vlo charge with st} 1440 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 740 0 0 {name=MSV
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
C {devices/lab_pin.sym} 1740 710 0 1 {name=l126 lab=vbp}
C {devices/lab_pin.sym} 1700 740 0 0 {name=l127 lab=st}
C {devices/lab_pin.sym} 1740 770 0 1 {name=l128 lab=sv1}
C {devices/lab_pin.sym} 1740 740 0 1 {name=l129 lab=vss}
T {ties vbp to MR at start} 1680 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 740 0 0 {name=MR[7:0]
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
C {devices/lab_pin.sym} 1980 710 0 1 {name=l130 lab=vdda}
C {devices/lab_pin.sym} 1940 740 0 0 {name=l131 lab=sv1}
C {devices/lab_pin.sym} 1980 770 0 1 {name=l132 lab=sv1}
C {devices/lab_pin.sym} 1980 740 0 1 {name=l133 lab=vdda}
T {8 units, holds unit density} 1920 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 740 0 0 {name=MSX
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
C {devices/lab_pin.sym} 2220 710 0 1 {name=l134 lab=sv1}
C {devices/lab_pin.sym} 2180 740 0 0 {name=l135 lab=st}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l136 lab=sv3}
C {devices/lab_pin.sym} 2220 740 0 1 {name=l137 lab=vss}
T {ends pull with st} 2160 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 740 0 0 {name=MSW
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
C {devices/lab_pin.sym} 2460 710 0 1 {name=l138 lab=sv3}
C {devices/lab_pin.sym} 2420 740 0 0 {name=l139 lab=pd_b}
C {devices/lab_pin.sym} 2460 770 0 1 {name=l140 lab=sv2}
C {devices/lab_pin.sym} 2460 740 0 1 {name=l141 lab=vss}
T {no path in sleep} 2400 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2680 740 0 0 {name=RK
L=800
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2680 710 0 1 {name=l142 lab=sk2}
C {devices/lab_pin.sym} 2680 770 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2660 740 0 0 {name=l144 lab=vss}
T {sets the mirror pull} 2640 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 740 0 0 {name=RV
L=2400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2920 710 0 1 {name=l145 lab=sv2}
C {devices/lab_pin.sym} 2920 770 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2900 740 0 0 {name=l147 lab=vss}
T {sets vbp pull, about 40 nA a unit} 2880 785 0 0 0.2 0.2 {}
T {estimated wire loads} 240 910 0 0 0.3 0.3 {}
C {devices/capa.sym} 280 1000 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 280 970 0 1 {name=l148 lab=vpi}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l149 lab=vss}
C {devices/capa.sym} 440 1000 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 440 970 0 1 {name=l150 lab=vbp}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l151 lab=vss}
C {devices/capa.sym} 600 1000 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 600 970 0 1 {name=l152 lab=vbn}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l153 lab=vss}
C {devices/capa.sym} 760 1000 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 760 970 0 1 {name=l154 lab=vlo}
C {devices/lab_pin.sym} 760 1030 0 1 {name=l155 lab=vss}
C {devices/capa.sym} 920 1000 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="wire load"
lvs_ignore=open}
C {devices/lab_pin.sym} 920 970 0 1 {name=l156 lab=vhi}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l157 lab=vss}
T {st is precharged high in sleep. On release MST pulls the mirror gate down through RK,} 240 1120 0 0 0.3 0.3 {}
T {and MSB, a short copy of the mirror, charges vlo through MSBS once the mirror conducts.} 240 1150 0 0 0.3 0.3 {}
T {MSN, a scaled copy of M1, drops st as vlo nears its final value at every corner, which ends} 240 1180 0 0 0.3 0.3 {}
T {both pulls. While st is high MSV also joins vbp to the diode MR, so RV pulls vbp with the} 240 1210 0 0 0.3 0.3 {}
T {OTA units near three times their unit current. A bare pull would drive each unit to about 500 nA.} 240 1240 0 0 0.3 0.3 {}
T {MK takes its gate from a tap on R_DV, so M2 keeps its drain voltage as VDDA moves.} 240 1270 0 0 0.3 0.3 {}
