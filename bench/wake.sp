* pleolum wake-up on a supply ramp
* =============================================================================
* wake.sp -- bias settling at reset release, dark input
* =============================================================================

.param ramp  = 10u
.param idark = 50p
* PD falls by a timed edge once the ramp passes 1.5 V, because a supply
* behind its source resistance may never cross a 1.5 V trigger at slow
.param t_pd  = {ramp * 1.5 / vdd}
.param t_end = {max(t_pd + 160u, ramp + 80u)}

* ----------------------------------------------------------------- supplies
Vdda_src vdda_src 0 pwl(0 0 {ramp} {vdd})
Vddd_src vddd_src 0 pwl(0 0 {ramp} {vddd})
Vdda vdda_src vdda_meas 0
Rdda vdda_meas vdda 10
Rddd vddd_src vddd 10

* ----------------------------------------------------------------- clock and PD
Vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_src clk 1k
Vpd  pd_src  0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 5n} 0)
Rpd  pd_src  pd 1k

* ----------------------------------------------------------------- dark photodiode
Cpd   ipd 0 10p
Idark ipd 0 {idark}

* ----------------------------------------------------------------- macro
Xdut vdda vddd 0 ipd clk pd done
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 pleolum

.include ../spice/pleolum.spice

.tran 20n {t_end} 0 100n

.control
set num_threads=1
save vdda vddd pd xdut.rst xdut.pd_a xdut.xafe.vlo xdut.xafe.vhi vdda#branch
run

let t_end  = time[length(time) - 1]
let t_from = t_end - 20u

* reset release
meas tran t_pd_fall  when v(pd)=0.75       fall=1
meas tran t_rst_fall when v(xdut.rst)=0.75 fall=1
let release_us = (t_rst_fall - t_pd_fall) * 1e6
echo "release_us = $&release_us"

* references at release against their final means
let dv = v(xdut.xafe.vhi) - v(xdut.xafe.vlo)
meas tran dv_rst   find dv                 at=t_rst_fall
meas tran vlo_rst  find v(xdut.xafe.vlo)   at=t_rst_fall
meas tran vhi_rst  find v(xdut.xafe.vhi)   at=t_rst_fall
meas tran vdda_rst find v(vdda)            at=t_rst_fall
meas tran dv_end   avg  dv                 from=t_from to=t_end
meas tran vlo_end  avg  v(xdut.xafe.vlo)   from=t_from to=t_end
meas tran vhi_end  avg  v(xdut.xafe.vhi)   from=t_from to=t_end
meas tran pd_a_end max  v(xdut.pd_a)       from=t_from to=t_end
meas tran vddd_end avg  v(vddd)            from=t_from to=t_end

let dv_error_pct  = abs(dv_rst  / dv_end  - 1) * 100
let vlo_error_pct = abs(vlo_rst / vlo_end - 1) * 100
let vhi_error_pct = abs(vhi_rst / vhi_end - 1) * 100
let bias_error_pct = max(dv_error_pct, max(vlo_error_pct, vhi_error_pct))
let pd_a_end_fraction = pd_a_end / vddd_end
let vlo_error_mv = (vlo_rst - vlo_end) * 1e3
echo "dv_error_pct = $&dv_error_pct"
echo "vlo_error_pct = $&vlo_error_pct"
echo "vhi_error_pct = $&vhi_error_pct"
echo "vlo_error_mv = $&vlo_error_mv"
echo "vdda_at_release = $&vdda_rst"
echo "pd_a_end_fraction = $&pd_a_end_fraction"

* A final window with the analog off has no final value to compare.
if pd_a_end_fraction < 0.2
  echo "bias_error_pct = $&bias_error_pct"
else
  echo "wake: pd_a is high in the final window"
end
.endc
.end
