v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pleolum_reset.sch -- integrator reset switch} 0 -420 0 0 0.4 0.4 {}
L 4 0 -380 600 -380 {}
T {R_on 10 to 31 kOhm, about 1 fC to Cf;
L=0.8 keeps leakage off SUM at ff 70 C} 360 -290 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 60 -270 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 60 -240 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} 60 -210 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M1
L=0.8
W=0.6
nf=1 mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l4 lab=vss}
