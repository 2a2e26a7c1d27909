* =============================================================================
* pleolum_afe.spice -- bias generator and integrating core
* =============================================================================

.include pleolum_core.spice

.subckt pleolum_afe vdda vss pd_a rst ipd trip

Xbias vdda vss pd_a vbp vbn vlo vhi pleolum_bias
Xcore vdda vss pd_a vbp vbn vlo vhi rst ipd vout trip pleolum_core

* Both cells are simulated as their extractions, which carry the wiring of
* the bias lines on either side. The straps between the two cells are drawn
* with the whole macro.

.ends pleolum_afe
