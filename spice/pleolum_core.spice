* =============================================================================
* pleolum_core.spice -- integrator, reset switch and comparator
* =============================================================================

.subckt pleolum_core vdda vss pd_a vbp vbn vlo vhi rst ipd vout trip

* input resistor
* 120 kOhm keeps the photodiode's 10 pF off VOUT in reset and leaves its own
* drop off Cf, because the photocurrent crosses it in both states.
Xrin  ipd sum vss sky130_fd_pr__res_high_po w=0.35 l=129

* integrator
Xota  vdda vss pd_a vbp vlo sum vout gb pleolum_ota

* feedback capacitor, 2 pF as four units of 0.5 pF
* Each unit is the layout's own plate, well under the 30 um that the MIM
* generator draws, so the perimeter term simulated is the one drawn. Top
* plates on cft, bottom plates on the driven output.
Xcf1  cft vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
Xcf2  cft vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
Xcf3  cft vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
Xcf4  cft vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1

* delay compensation in series with Cf
* At reset release VOUT steps by I * R_S, which advances the trip by
* R_S * Cf at every current and cancels most of the comparator's and the
* loop's constant delay. The kit simulates 1.14 MOhm (0.326 um effective
* width), 2.29 us at typical, 2.81 us at slow and 1.81 us at fast. A high
* resistor corner slows the bias currents, and so the comparator, while it
* raises R_S. No m or mult here, because ngspice without its hsa mode then
* treats the instance differently.
Xrs   sum cft vss sky130_fd_pr__res_high_po w=0.35 l=1146

Xrst  sum vout rst vss pleolum_reset

* comparator
Xcomp vdda vss pd_a vbn vout vhi trip gb pleolum_comp

.ends pleolum_core
