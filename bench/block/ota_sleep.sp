* pleolum_ota sleep current
* =============================================================================
* ota_sleep.sp -- OTA supply leakage with pd_a asserted
* =============================================================================

* ---------------------------------------------------------------- sleep state
* vbp is clamped to vdda and VLO to vss, as the bias block leaves them in
* sleep. The output clamp holds VOUT and, through the reset switch, SUM.
Vota    vdda_ota  0  {vdd}
Vpd     pd_a      0  {vdd}
Vbp     vbp       0  {vdd}
Vlo     vlo       0  0
Vrst    rst       0  {vdd}

Xota    vdda_ota 0 pd_a vbp vlo sum vout gb pleolum_ota
XCF     vout sum sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
Xrst    vout sum rst 0 pleolum_reset
XRIN    sum ipd 0 sky130_fd_pr__res_high_po_0p35 L=135
Cpd     ipd  0  10p

.control
set num_threads=1
tran 10n 20u
meas tran i_sleep avg i(vota) from=10u to=20u
meas tran v_out   find v(vout) at=20u
let i_sleep_pa = -i_sleep * 1e12
let vout_sleep_mv = v_out * 1e3
echo "i_sleep_pa = $&i_sleep_pa"
echo "vout_sleep_mv = $&vout_sleep_mv"
.endc
.end
