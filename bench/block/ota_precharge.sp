* pleolum_ota warm-up precharge and first ramp
* =============================================================================
* ota_precharge.sp -- OTA warm-up precharge and first ramp
* =============================================================================

* ---------------------------------------------------------------- supplies
Vdd     vdda      0  {vdd}
Vota    vdda_ota  0  {vdd}

* ---------------------------------------------------------------- bias stand-ins
* The bench bias (the typical unit current) runs from t = 0, so the OTA
* current before pd_a falls is not a sleep figure.
Ibias   vbp  0  14.2n
XMDIODE vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
Vlo     vlo_src  0  0.40
XRLO    vlo_src vlo 0 sky130_fd_pr__res_high_po_0p35 L=100
XCLO    vlo 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* ---------------------------------------------------------------- controls
Vpd     pd_src   0  PWL(0 {vdd} 5u {vdd} 5.005u 0)
Rpd     pd_src   pd_a  1k
Vrst    rst_src  0  PWL(0 {vdd} 39u {vdd} 39.005u 0)
Rrst    rst_src  rst   1k

* ---------------------------------------------------------------- integrator
Xota    vdda_ota 0 pd_a vbp vlo sum vout gb pleolum_ota
XCF1    sum vout sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF2    sum vout sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF3    sum vout sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF4    sum vout sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
Xrst    vout sum rst 0 pleolum_reset
XRIN    sum ipd 0 sky130_fd_pr__res_high_po_0p35 L=135

* ---------------------------------------------------------------- photodiode
Cpd     ipd  0  10p
Ipd     ipd  0  10.05n

* ---------------------------------------------------------------- comparator input stand-in
XMC1    vdda vout ctail 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XMC2    vdda vhi ctail 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
Ictail  ctail  0  80n
Vhi     vhi    0  0.90
Cwire   vout   0  10f

.control
set num_threads=1
save v(ipd) v(vout) v(vlo) i(vota) v(vdda_ota) v(xota.tail) v(xota.o1) v(xota.d2)
tran 5n 160u 0 20n

* ---------------------------------------------------------------- measures
let ipd_err  = v(ipd) - v(vlo)
let vout_err = v(vout) - v(vlo)
meas tran t_ipd   when ipd_err=-2m rise=1 from=5u
meas tran v_rst   find vout_err at=38.99u
meas tran t_low   when vout_err=0.1 rise=1 from=39.1u
meas tran t_high  when vout_err=0.5 rise=1 from=39.1u
meas tran v_sup   find v(vdda_ota) at=38.99u
meas tran v_tail  find v(xota.tail) at=38.99u
meas tran v_o1    find v(xota.o1) at=38.99u
meas tran v_d2    find v(xota.d2) at=38.99u
meas tran i_mean  avg i(vota) from=5u to=142u
meas tran i_warm  avg i(vota) from=5u to=39u
meas tran i_conv  avg i(vota) from=60u to=130u

* Extrapolate the ramp between its two crossings back to VLO to get the
* constant delay after rst falls (loop lag plus the switch pedestal).
let t_precharge_us    = (t_ipd - 5u) * 1e6
let vout_minus_vlo_mv = v_rst * 1e3
let t_cross_us        = (t_high - 39u) * 1e6
let ramp_delay_us     = (t_low - 39u - 0.1 * (t_high - t_low) / 0.4) * 1e6
let tail_vsd_v        = v_sup - v_tail
let pair_vsd_v        = v_tail - (v_o1 + v_d2 + abs(v_o1 - v_d2)) / 2
let i_vdda_na         = -i_mean * 1e9
let i_warmup_na       = -i_warm * 1e9
let i_convert_na      = -i_conv * 1e9

echo "t_precharge_us = $&t_precharge_us"
echo "vout_minus_vlo_mv = $&vout_minus_vlo_mv"
echo "t_cross_us = $&t_cross_us"
echo "ramp_delay_us = $&ramp_delay_us"
echo "tail_vsd_v = $&tail_vsd_v"
echo "pair_vsd_v = $&pair_vsd_v"
echo "i_vdda_na = $&i_vdda_na"
echo "i_warmup_na = $&i_warmup_na"
echo "i_convert_na = $&i_convert_na"
.endc
.end
