* pleolum_core integrator amplifier, gain and unity-gain frequency
* =============================================================================
* amplifier.sp -- open-loop gain of the OTA as loaded in the core
* =============================================================================

* ----------------------------------------------------------------- supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ----------------------------------------------------------------- controls
* awake, reset open
Vpd  pd_src  0 0
Vrst rst_src 0 0
Rpd  pd_src  pd_in  1k
Rrst rst_src rst_in 1k
Xbuf_pd  pd_in  0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_1
Xbuf_rst rst_in 0 0 vddd vddd rst  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------- bias and core
* bias lines loaded as in pleolum_afe
Xbias vdda 0 pd_a vbp vbn vlo vhi pleolum_bias
Xcore vdda 0 pd_a vbp vbn vlo vhi rst ipd vout trip pleolum_core
Xbuf_trip trip 0 0 vddd vddd trip_out sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------- operating point
* Cf blocks DC, so two 1 GOhm resistors close a DC loop from VOUT through IPD,
* with VOUT = 2 V(ipd) - Vset. Their pole lies near 80 Hz, and the gain is read
* as V(vout) / (V(sum) - V(vlo)), which that outer loop does not change.
Cpd  ipd 0 {cpd}
Rfb  vout ipd 1G
Rset set  ipd 1G
Vset set  0 dc 0 ac 1

.control
set num_threads=1
save vout vlo vhi xcore.sum

* Settings of Vset for VOUT near VLO + 10 mV, VHI + 10 mV and mid-ramp. Each
* analysis opens a new plot, so they are carried over as variables.
op
let vlo_op_mv = v(vlo) * 1e3
echo "vlo_op_mv = $&vlo_op_mv"
let vset_low  = 2 * v(vlo) - (v(vlo) + 0.01)
let vset_high = 2 * v(vlo) - (v(vhi) + 0.01)
let vset_mid  = 2 * v(vlo) - (v(vlo) + v(vhi)) / 2
set vset_low  = "$&vset_low"
set vset_high = "$&vset_high"
set vset_mid  = "$&vset_mid"

* DC transfer across the ramp
alter vset dc = $vset_low
op
let vout_low_mv = v(vout) * 1e3
let vin_low_uv  = (v(xcore.sum) - v(vlo)) * 1e6
echo "vout_low_mv = $&vout_low_mv"
echo "vin_low_uv = $&vin_low_uv"
alter vset dc = $vset_high
op
let vout_high_mv = v(vout) * 1e3
let vin_high_uv  = (v(xcore.sum) - v(vlo)) * 1e6
echo "vout_high_mv = $&vout_high_mv"
echo "vin_high_uv = $&vin_high_uv"

* small signal at mid-ramp: frequency, real and imaginary part of 1/A
alter vset dc = $vset_mid
ac dec 2 100 10k
let inverse = -(v(xcore.sum) - v(vlo)) / v(vout)
let frequencies = real(frequency)
let inverse_re = real(inverse)
let inverse_im = imag(inverse)
let k = 0
while k < length(frequencies)
  let f_k  = frequencies[k]
  let re_k = inverse_re[k]
  let im_k = inverse_im[k]
  echo "response $&f_k $&re_k $&im_k"
  let k = k + 1
end
.endc
