* core_hier.spice -- small schematic core with a leaf cell, as xschem writes it
.subckt pleolum_core vdda vss pd_a vbp vbn vlo vhi rst ipd vout trip
Xrin  ipd sum vss sky130_fd_pr__res_high_po w=0.35 l=129
Xcf1  cft vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
Xcf2  cft vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
Xrs   sum cft vss sky130_fd_pr__res_high_po w=0.35 l=862
Xrst  sum vout rst vss pleolum_reset
Cw1   sum vss 4f
.ends pleolum_core

.subckt pleolum_reset a b rst vss
*.PININFO a:B b:B rst:I vss:B
XM1 a rst b vss sky130_fd_pr__nfet_01v8 L=0.8 W=0.6 nf=1 ad='W * 0.29' as='W * 0.29' pd='2*(W + 0.29)'
+ ps='2*(W + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
C1 b vss 2f m=1
.ends
