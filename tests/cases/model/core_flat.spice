* core_flat.spice -- small flat core in the form Magic extracts
.subckt pleolum_core vdda vss pd_a vbp vbn vlo vhi rst ipd vout trip
X1 cft vout sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X2 vout cft sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X3 xota_cz vout sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X4 n1 sum vss sky130_fd_pr__res_high_po_0p35 l=300
X5 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=300
X6 cft n2 vss sky130_fd_pr__res_high_po_0p35 l=262
X7 ipd m1 vss sky130_fd_pr__res_high_po_0p35 l=64.5
X8 m1 sum vss sky130_fd_pr__res_high_po_0p35
+ l=64.5
X9 vout rst sum vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.8
X10 xota_tail sum xota_d2 xota_tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=5
X11 xota_cz q1 vss sky130_fd_pr__res_high_po_0p35 l=150
X12 q1 xota_o1 vss sky130_fd_pr__res_high_po_0p35 l=150
X13 vout rst xota_x vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.8
Cw0 cft vout 1e-14
Cw1 n1 vout 1f
Cw2 vout ipd 2e-15
Cw3 sum vss 5e-15
Cw4 n1 xota_o1 0.5f
Cw5 cft n2 3e-15
Cw6 vout vss 29f
Cw7 xota_cz vss 2f
.ends pleolum_core
