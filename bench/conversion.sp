* pleolum conversion at 10 nA
* =============================================================================
* conversion.sp -- whole macro converting 10 nA from PD release
* =============================================================================

.param iph = 10n
.param idark = 50p
.param t_pd = 5u

* ----------------------------------------------------------------- supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ----------------------------------------------------------------- clock and PD
Vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_src clk 1k
Vpd  pd_src  0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 5n} 0)
Rpd  pd_src  pd 1k

* ----------------------------------------------------------------- photodiode
Cpd   ipd 0 10p
Iph   ipd 0 {iph + idark}

* ----------------------------------------------------------------- macro
Xdut vdda vddd 0 ipd clk pd done
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 pleolum
Cload_done done 0 5f

.include ../spice/pleolum.spice

.control
set num_threads=1
save vdda#branch vddd xdut.rst xdut.trip xdut.pd_a done xdut.xafe.vout xdut.xafe.vlo xdut.xafe.vhi
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 20n 260u 0 100n

let t_pd = 5u
meas tran vddd_level find v(vddd) at=1u

* timing
meas tran t_rst_fall  when v(xdut.rst)=0.9  fall=1
* the first trip after reset release; a trip in warm-up reads as over range
let trip_converting = v(xdut.trip) * (time gt t_rst_fall)
meas tran t_trip      when trip_converting=0.9 rise=1
meas tran t_done      when v(done)=0.9      rise=1
let t_cross_us = (t_trip - t_rst_fall) * 1e6
echo "t_cross_us = $&t_cross_us"

* CODE as read just after DONE rises
* Each bit is sliced at half of VDDD before the sum. The outputs settle a
* fraction of a millivolt below the rail, and a summed level would read a
* true 4095 as 4094.
let t_read = t_done + 50n
let half = vddd_level / 2
let bits = (v(code11) gt half) * 2048 + (v(code10) gt half) * 1024 + (v(code9) gt half) * 512
let bits = bits + (v(code8) gt half) * 256 + (v(code7) gt half) * 128 + (v(code6) gt half) * 64
let bits = bits + (v(code5) gt half) * 32 + (v(code4) gt half) * 16 + (v(code3) gt half) * 8
let bits = bits + (v(code2) gt half) * 4 + (v(code1) gt half) * 2 + (v(code0) gt half)
meas tran code find bits at=t_read
echo "code = $&code"

* comparator delay in the macro, from VOUT passing VHI to TRIP
* VOUT can start anywhere before the clamps act, so the search is held off
* until reset release.
let vout_over = v(xdut.xafe.vout) - v(xdut.xafe.vhi) - 10 * (time lt t_rst_fall)
meas tran t_vhi when vout_over=0 rise=1
let comp_delay_us = (t_trip - t_vhi) * 1e6
echo "comp_delay_us = $&comp_delay_us"

* VDDA current from PD release to DONE
meas tran i_vdda_mean avg vdda#branch from=t_pd to=t_done
let i_vdda_ua = -i_vdda_mean * 1e6
echo "i_vdda_ua = $&i_vdda_ua"
meas tran i_warmup_mean  avg vdda#branch from=t_pd       to=t_rst_fall
meas tran i_convert_mean avg vdda#branch from=t_rst_fall to=t_trip
let i_warmup_ua  = -i_warmup_mean * 1e6
let i_convert_ua = -i_convert_mean * 1e6
echo "i_warmup_ua = $&i_warmup_ua"
echo "i_convert_ua = $&i_convert_ua"

* start error and reference drift
* VOUT - VLO is read 100 ns ahead of the rst edge, so the switch charge
* injection at the edge stays in the crossing time
let t_before = t_rst_fall - 100n
meas tran vout_rst find v(xdut.xafe.vout) at=t_before
meas tran vlo_rst  find v(xdut.xafe.vlo)  at=t_before
meas tran vhi_rst  find v(xdut.xafe.vhi)  at=t_rst_fall
meas tran vlo_trip find v(xdut.xafe.vlo)  at=t_trip
meas tran vhi_trip find v(xdut.xafe.vhi)  at=t_trip
let vout_minus_vlo_mv = (vout_rst - vlo_rst) * 1e3
let vlo_drift_mv = (vlo_trip - vlo_rst) * 1e3
let vhi_drift_mv = (vhi_trip - vhi_rst) * 1e3
let dv_mv = (vhi_rst - vlo_rst) * 1e3
let dv_drift_pct = ((vhi_trip - vlo_trip) / (vhi_rst - vlo_rst) - 1) * 100
let release_us = (t_rst_fall - t_pd) * 1e6
echo "vout_minus_vlo_mv = $&vout_minus_vlo_mv"
echo "vlo_drift_mv = $&vlo_drift_mv"
echo "vhi_drift_mv = $&vhi_drift_mv"
echo "dv_mv = $&dv_mv"
echo "dv_drift_pct = $&dv_drift_pct"
let vlo_mv = vlo_rst * 1e3
echo "vlo_mv = $&vlo_mv"
echo "release_us = $&release_us"
.endc
.end
