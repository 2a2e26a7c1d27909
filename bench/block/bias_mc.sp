* pleolum_bias one seeded mismatch sample of dV
* =============================================================================
* bias_mc.sp -- dV and VLO of one mismatch sample
* =============================================================================

* The Makefile's mc-bias target adds the corner header with mc_mm_switch=1
* and a .option seed line for each sample, because the model's draws follow
* the netlist seed and not setseed.

Vdda vdda 0 {vdd}
Vpd  pd_a 0 0

Xdut vdda 0 pd_a vbp vbn vlo vhi pleolum_bias

.control
set num_threads=1
op
let dv_mv  = (v(vhi) - v(vlo)) * 1e3
let vlo_mv = v(vlo) * 1e3
echo "dv_mv = $&dv_mv"
echo "vlo_mv = $&vlo_mv"
.endc
.end
