* =============================================================================
* pleolum_afe.spice -- bias generator and integrating core
* =============================================================================

.include pleolum_core.spice

.subckt pleolum_afe vdda vss pd_a rst ipd trip

Xbias vdda vss pd_a vbp vbn vlo vhi pleolum_bias
Xcore vdda vss pd_a vbp vbn vlo vhi rst ipd vout trip pleolum_core

* estimated wire loads on the bias lines
Cvbp_wire vbp vss 20f
Cvbn_wire vbn vss 20f
Cvlo_wire vlo vss 20f
Cvhi_wire vhi vss 10f

.ends pleolum_afe
