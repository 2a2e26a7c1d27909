v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
pleolum_ota.sch -- integrator OTA with precharge boost
==========================================================} 0 -1100 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -960 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 60 -930 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -900 0 0 {name=p3 lab=pd_a}
C {devices/ipin.sym} 60 -870 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} 60 -840 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 60 -810 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 60 -780 0 0 {name=p7 lab=out}
C {devices/opin.sym} 60 -750 0 0 {name=p8 lab=gb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MT[10:0]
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
C {devices/lab_pin.sym} 220 -730 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l4 lab=vdda}
T {11 bias units, 156 nA tail} 300 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -500 0 0 {name=M1
L=5
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l7 lab=o1}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l8 lab=tail}
T {lvt: headroom at ss 1.5 V} 200 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M2
L=5
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l11 lab=d2}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l12 lab=tail}
T {100 um2 for 2 mV offset} 500 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M3[7:0]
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=d2}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=vss}
T {8 units, long L for matching} 500 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M4[7:0]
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
C {devices/lab_pin.sym} 120 -330 0 1 {name=l17 lab=o1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l18 lab=d2}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l20 lab=vss}
T {matches M3 unit for unit} 200 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M5
L=2
W=2.2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l22 lab=o1}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l24 lab=vss}
T {small gate load on o1} 900 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M6[11:0]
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
C {devices/lab_pin.sym} 820 -730 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l28 lab=vdda}
T {12 bias units, 170 nA} 900 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MD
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l29 lab=gb}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l30 lab=d2}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l32 lab=vss}
T {one M3 unit, trips at 0.73 of tail} 1300 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MU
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
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l35 lab=gb}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l36 lab=vdda}
T {one unit, boost threshold} 1300 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MB[24:0]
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
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l39 lab=bs}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l40 lab=vdda}
T {25 units, 355 nA precharge boost} 1600 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -550 0 0 {name=MP
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -580 0 1 {name=l41 lab=bs}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l42 lab=pd_a}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l43 lab=bp}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l44 lab=vdda}
T {cuts boost in sleep} 1600 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MS
L=0.5
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l45 lab=bp}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l46 lab=gb}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l48 lab=vdda}
T {boost switch, off when balanced} 1600 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MC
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
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l50 lab=pd_a}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l52 lab=vss}
T {output clamp, minimum width} 1100 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MG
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
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l70 lab=gb}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l71 lab=pd_a}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l73 lab=vss}
T {holds gb low in sleep, boost armed for wake} 1600 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MK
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l53 lab=o1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l54 lab=pd_a}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l56 lab=vss}
T {first-stage clamp in sleep} 400 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -500 0 0 {name=RZ
L=650
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l57 lab=o1}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l58 lab=cz}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l59 lab=vss}
T {600 kOhm, LHP zero offsets the 10 pF load in reset} 640 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -350 0 0 {name=CC model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -380 0 0 {name=l60 lab=cz}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l61 lab=out}
T {0.17 pF, GBW near 1.2 MHz} 640 -370 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 100 50 0 0 {name=CW1 gnd=vss value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 100 40 0 0 {name=l62 lab=tail}
C {devices/parax_cap.sym} 220 50 0 0 {name=CW2 gnd=vss value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 220 40 0 0 {name=l63 lab=o1}
C {devices/parax_cap.sym} 340 50 0 0 {name=CW3 gnd=vss value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 340 40 0 0 {name=l64 lab=d2}
C {devices/parax_cap.sym} 460 50 0 0 {name=CW4 gnd=vss value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 460 40 0 0 {name=l65 lab=out}
C {devices/parax_cap.sym} 580 50 0 0 {name=CW5 gnd=vss value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 580 40 0 0 {name=l66 lab=inn}
C {devices/parax_cap.sym} 700 50 0 0 {name=CW6 gnd=vss value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 700 40 0 0 {name=l67 lab=inp}
C {devices/parax_cap.sym} 820 50 0 0 {name=CW7 gnd=vss value=25f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 820 40 0 0 {name=l68 lab=gb}
C {devices/parax_cap.sym} 940 50 0 0 {name=CW8 gnd=vss value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 940 40 0 0 {name=l69 lab=cz}
T {estimated wire loads, gb routed to the comparator} 100 80 0 0 0.2 0.2 {}
