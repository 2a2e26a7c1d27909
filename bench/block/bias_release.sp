* pleolum_bias release from sleep with OTA and comparator loads
* =============================================================================
* bias_release.sp  wake-up, final values and sleep current
* =============================================================================

* ---------------------------------------------------------------- supplies
Vdda  vdda 0 {vdd}
Vpd   pd_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
Rpd   pd_src pd_a 1k

Xdut vdda 0 pd_a vbp vbn vlo vhi pleolum_bias

* ---------------------------------------------------------------- vbp loads
* OTA tail, second-stage source, boost threshold and the idle boost array
Xpt  dpt vbp vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 m=11
Xpo  dpo vbp vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 m=12
Xpu  dpu vbp vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
Xpb  dpb vbp vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 m=25
Vpt  dpt 0 0.8
Vpo  dpo 0 0.7
Vpu  dpu 0 0.5
Vpb  vdda dpb 0

* ---------------------------------------------------------------- vbn loads
* comparator tail and two output sinks, one unit to read the line
Xn1  dn1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xn2  dn1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
Xn3  dn1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xnu  dnu vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
Vn1  vdda dn1 0.8
Vnu  vdda dnu 0.8

* ---------------------------------------------------------------- vlo and vhi loads
* OTA input gate on vlo, comparator input gate on vhi
Xlo  dlo vlo slo slo sky130_fd_pr__pfet_01v8_lvt L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
Vslo slo 0 0.9
Vdlo dlo 0 0.2
Xhi  dhi vhi shi 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Vshi shi 0 0.4
Vdhi dhi 0 1.0

.option method=gear
.save v(vbp) v(vbn) v(vlo) v(vhi) i(Vdda) i(Vpt) i(Vnu) i(Vpo) i(Vpu) i(Vpb) i(Vn1) v(xdut.nr)

.control
set num_threads=1
tran 20n 100u

* ---------------------------------------------------------------- waveforms
let ib    = v(xdut.nr)
let dv    = v(vhi) - v(vlo)
let iup   = i(Vpt) / 11
let iun   = i(Vnu)
let iload = i(Vpt) + i(Vpo) + i(Vpu) + i(Vn1) + i(Vnu)
let idd   = -i(Vdda) - iload

* ---------------------------------------------------------------- final values
meas tran nr_fin  avg ib     from=90u to=100u
meas tran dv_fin  avg dv     from=90u to=100u
meas tran vlo_fin avg v(vlo) from=90u to=100u
meas tran vhi_fin avg v(vhi) from=90u to=100u
meas tran iup_fin avg iup    from=90u to=100u
meas tran iun_fin avg iun    from=90u to=100u
meas tran idd_act avg idd    from=90u to=100u
meas tran idd_slp avg idd    from=0.5u to=1.9u
meas tran iup_pk  max iup    from=2u to=40u

* ---------------------------------------------------------------- 32 us after release
meas tran nr_32  find ib     at=34u
meas tran dv_32  find dv     at=34u
meas tran vlo_32 find v(vlo) at=34u
meas tran vhi_32 find v(vhi) at=34u
meas tran iup_32 find iup    at=34u
meas tran iun_32 find iun    at=34u

let dv_mv       = dv_fin * 1000
let vlo_mv      = vlo_fin * 1000
let unit_p_na   = iup_fin * 1e9
let unit_n_na   = iun_fin * 1e9
let i_bias_na   = idd_act * 1e9
let i_sleep_na  = idd_slp * 1e9
let err_ib_pct  = 100 * abs(nr_32 / nr_fin - 1)
let err_dv_pct  = 100 * abs(dv_32 / dv_fin - 1)
let err_vlo_mv  = 1000 * abs(vlo_32 - vlo_fin)
let err_vhi_mv  = 1000 * abs(vhi_32 - vhi_fin)
let err_up_pct  = 100 * abs(iup_32 / iup_fin - 1)
let err_un_pct  = 100 * abs(iun_32 / iun_fin - 1)
echo "dv_mv = $&dv_mv"
echo "vlo_mv = $&vlo_mv"
echo "unit_p_na = $&unit_p_na"
echo "unit_n_na = $&unit_n_na"
echo "i_bias_na = $&i_bias_na"
echo "i_sleep_na = $&i_sleep_na"
echo "err_ib_pct = $&err_ib_pct"
echo "err_dv_pct = $&err_dv_pct"
echo "err_vlo_mv = $&err_vlo_mv"
echo "err_vhi_mv = $&err_vhi_mv"
echo "err_up_pct = $&err_up_pct"
echo "err_un_pct = $&err_un_pct"
let unit_p_peak_na = iup_pk * 1e9
echo "unit_p_peak_na = $&unit_p_peak_na"
.endc
.end
