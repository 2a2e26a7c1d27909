* The cells of bench sweep_conversion
* sky130_fd_sc_hd__buf_1, extracted by Magic
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__buf_1

* pleolum_core, extracted by Magic
.subckt pleolum_core vdda vss pd_a vbp vbn vlo vhi rst ipd vout trip
.ends pleolum_core

* pleolum_bias
.subckt pleolum_bias vdda vss pd_a vbp vbn vlo vhi
.ends pleolum_bias
