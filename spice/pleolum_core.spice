* =============================================================================
* pleolum_core.spice -- integrator, reset switch and comparator
* =============================================================================

.subckt pleolum_core vdda vss pd_a vbp vbn vlo vhi rst ipd vout trip

* input resistor
* 120 kOhm keeps the photodiode's 10 pF off VOUT in reset and leaves its own
* drop off Cf, because the photocurrent crosses it in both states.
Xrin  ipd sum vss sky130_fd_pr__res_high_po w=0.35 l=129 mult=1 m=1

* integrator
Xota  vdda vss pd_a vbp vlo sum vout pleolum_ota
* Cf 2 pF, top plate on the summing node, bottom plate on the driven output
Xcf   sum vout sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1 m=1
Xrst  sum vout rst vss pleolum_reset

* comparator
Xcomp vdda vss pd_a vbn vout vhi trip pleolum_comp

* estimated wire and plate loads
Csum_wire  sum  vss 15f
Cout_wire  vout vss 60f
Cipd_wire  ipd  vss 20f
Ctrip_wire trip vss 5f

.ends pleolum_core
