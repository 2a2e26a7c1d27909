* pleolum wake-up waveform on a supply ramp
* =============================================================================
* wake.sp -- references against time from power-up, dark input
* =============================================================================

.param ramp  = 10u
.param idark = 50p
.param t_pd  = {ramp * 1.5 / vdd}
.param t_end = {max(t_pd + 160u, ramp + 80u)}

.csparam ramp_s = {ramp}

* ----------------------------------------------------------------- supplies
Vdda_src vdda_src 0 pwl(0 0 {ramp} {vdd})
Vddd_src vddd_src 0 pwl(0 0 {ramp} {vddd})
Rdda vdda_src vdda 10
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

.include ../../spice/pleolum.spice

.tran 20n {t_end} 0 100n

.control
set num_threads=1
save vdda pd xdut.rst xdut.pd_a xdut.xafe.vlo xdut.xafe.vhi
run

echo "ramp_s = $&ramp_s"
meas tran t_pd_fall  when v(pd)=0.75       fall=1
meas tran t_rst_fall when v(xdut.rst)=0.75 fall=1

* waveform for the record, one time column
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vdda) v(xdut.xafe.vlo) v(xdut.xafe.vhi) v(xdut.rst) v(xdut.pd_a)
let rows = length(time)
echo "wake_rows = $&rows"
.endc
.end
