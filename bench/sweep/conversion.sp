* pleolum conversion at one current, clock and photodiode capacitance
* =============================================================================
* conversion.sp -- whole macro converting once, stop time from the current
* =============================================================================

.param iph   = 10n
.param idark = 50p
.param cpd   = 10p
.param fclk  = 1meg
.param t_pd  = 5u

* The run ends a little after the slowest DONE that this current can give:
* release, 32 warm-up cycles and the synchronisers, the crossing at 135 % of
* nominal or the 4095-count time-out, whichever comes first.
.param t_cross_max = {min(1.35e-12 / (iph + idark), 4096 / fclk)}
.param t_stop      = {t_pd + 40 / fclk + t_cross_max + 5u}

.csparam t_stop   = {t_stop}
.csparam t_pd     = {t_pd}
.csparam iph_a    = {iph}
.csparam cpd_f    = {cpd}
.csparam fclk_hz  = {fclk}

* ----------------------------------------------------------------- supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ----------------------------------------------------------------- clock and PD
Vclk clk_src 0 pulse(0 {vddd} {0.5 / fclk} 5n 5n {0.5 / fclk - 5n} {1 / fclk})
Rclk clk_src clk 1k
Vpd  pd_src  0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 5n} 0)
Rpd  pd_src  pd 1k

* ----------------------------------------------------------------- photodiode
Cpd   ipd 0 {cpd}
Iph   ipd 0 {iph + idark}

* ----------------------------------------------------------------- macro
Xdut vdda vddd 0 ipd clk pd done
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 pleolum
Cload_done done 0 5f

.include ../../spice/pleolum.spice

.control
set num_threads=1
save vddd ipd xdut.rst xdut.trip done xdut.xafe.vout xdut.xafe.vlo xdut.xafe.vhi
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 20n $&t_stop 0 100n

echo "iph_a = $&iph_a"
echo "cpd_f = $&cpd_f"
echo "fclk_hz = $&fclk_hz"
meas tran vddd_level find v(vddd) at=1u

* timing
meas tran t_rst_fall when v(xdut.rst)=0.9 fall=1
let trip_converting = v(xdut.trip) * (time gt t_rst_fall)
let release_us = (t_rst_fall - t_pd) * 1e6
echo "release_us = $&release_us"

* A dark input never trips, so this measure may fail and keep its preset.
let t_trip = 0
meas tran t_trip when trip_converting=0.9 rise=1
if t_trip > t_rst_fall
  let t_cross_us = (t_trip - t_rst_fall) * 1e6
  echo "t_cross_us = $&t_cross_us"
else
  echo "no trip after reset release"
end

* CODE, bit by bit, just after DONE rises
* A conversion that never finishes prints no code rather than a stale one.
let half = vddd_level / 2
let bits = (v(code11) gt half) * 2048 + (v(code10) gt half) * 1024 + (v(code9) gt half) * 512
let bits = bits + (v(code8) gt half) * 256 + (v(code7) gt half) * 128 + (v(code6) gt half) * 64
let bits = bits + (v(code5) gt half) * 32 + (v(code4) gt half) * 16 + (v(code3) gt half) * 8
let bits = bits + (v(code2) gt half) * 4 + (v(code1) gt half) * 2 + (v(code0) gt half)
let t_done = 0
meas tran t_done when v(done)=0.9 rise=1
if t_done > t_rst_fall
  let t_read = t_done + 50n
  meas tran code find bits at=t_read
  echo "code = $&code"
else
  echo "no DONE before the end of the run"
end

* start error, read ahead of the switch's charge injection
let t_before = t_rst_fall - 100n
meas tran vout_rst find v(xdut.xafe.vout) at=t_before
meas tran vlo_rst  find v(xdut.xafe.vlo)  at=t_before
meas tran ipd_rst  find v(ipd)            at=t_before
let vout_minus_vlo_mv = (vout_rst - vlo_rst) * 1e3
let ipd_minus_vlo_mv  = (ipd_rst - vlo_rst) * 1e3
echo "vout_minus_vlo_mv = $&vout_minus_vlo_mv"
echo "ipd_minus_vlo_mv = $&ipd_minus_vlo_mv"
.endc
.end
