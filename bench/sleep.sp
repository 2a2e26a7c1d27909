* pleolum sleep current
* =============================================================================
* sleep.sp -- VDDA current with PD held high
* =============================================================================

.param idark = 50p

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

Vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_src clk 1k
Vpd  pd_src  0 {vddd}
Rpd  pd_src  pd 1k

Cpd   ipd 0 10p
Idark ipd 0 {idark}

Xdut vdda vddd 0 ipd clk pd done
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 pleolum

.include ../spice/pleolum.spice

.control
set num_threads=1
save vdda#branch xdut.pd_a
tran 20n 60u 0 100n
meas tran i_mean avg vdda#branch from=20u to=60u
meas tran pd_a_low min v(xdut.pd_a) from=20u to=60u
let i_vdda_na = -i_mean * 1e9
echo "i_vdda_na = $&i_vdda_na"
echo "pd_a_min_v = $&pd_a_low"
.endc
.end
