* pleolum integrator noise at the comparator's input
* =============================================================================
* noise.sp -- noise of VOUT against VHI with VOUT held at VHI
* =============================================================================

.include integrator_loop.spice

* ----------------------------------------------------------------- circuit
* The loop is closed and VOUT is held near VHI, where the comparator decides.
* The hold is open above a few hertz, so the spectrum above 1 kHz is that of
* the integrating loop.
.param vhold_set = 0.5

Vdd    vdda  0  {vdd}
Vrst   rstlo 0  0
Xloop  vdda  vout vout rstlo integrator_loop vhold={vhold_set}

* reference source for .noise, which reports output noise only
Vnref  nref  0  dc 0 ac 1
Rnref  nref  0  1k

.control
set num_threads=1
op
let dv = v(xloop.vhi) - v(xloop.vlo)
set dv_set = $&dv
alterparam vhold_set = $dv_set
reset
op
let vout_minus_vhi_mv = (v(vout) - v(xloop.vhi)) * 1e3
echo "vout_minus_vhi_mv = $&vout_minus_vhi_mv"

noise v(vout, xloop.vhi) Vnref dec 40 100 100meg
* The spectrum is the plot before the integrated one.
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
setplot next
let onoise_total_uv = onoise_total * 1e6
echo "onoise_total_uv = $&onoise_total_uv"
.endc
.end
