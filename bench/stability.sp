* pleolum_ota loop gain in both reset states
* =============================================================================
* stability.sp -- integrator loop gain, integrating and in reset
* =============================================================================

.include integrator_loop.spice

* ---------------------------------------------------------------- circuits
* Integrating at the middle and both ends of the output range, and in reset.
Vdd     vdda  0  {vdd}
Vrsthi  rsthi 0  {vdd}
Vrstlo  rstlo 0  0

Xmid    vdda vo1 vf1 rstlo integrator_loop vhold=0.30
Xlow    vdda vo2 vf2 rstlo integrator_loop vhold=0.02
Xhigh   vdda vo3 vf3 rstlo integrator_loop vhold=0.55
Xreset  vdda vo4 vf4 rsthi integrator_loop vhold=0 ibal=0

* ---------------------------------------------------------------- injection
Vinj1   vf1  vo1  dc 0 ac 1
Vinj2   vf2  vo2  dc 0 ac 1
Vinj3   vf3  vo3  dc 0 ac 1
Vinj4   vf4  vo4  dc 0 ac 1
Iinj1   0    vf1  dc 0 ac 0
Iinj2   0    vf2  dc 0 ac 0
Iinj3   0    vf3  dc 0 ac 0
Iinj4   0    vf4  dc 0 ac 0

.control
set num_threads=1
op
let vout_mid_v  = v(vo1)
let vout_low_v  = v(vo2)
let vout_high_v = v(vo3)
echo "vout_mid_v = $&vout_mid_v"
echo "vout_low_v = $&vout_low_v"
echo "vout_high_v = $&vout_high_v"
let vlo_v = v(xmid.vlo)
let vhi_v = v(xmid.vhi)
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"

* ---------------------------------------------------------------- voltage run
ac dec 40 1 1g
let gain_ota = v(vo1) / (v(xmid.vlo) - v(xmid.sum))

* ---------------------------------------------------------------- current run
alter @vinj1[acmag]=0
alter @vinj2[acmag]=0
alter @vinj3[acmag]=0
alter @vinj4[acmag]=0
alter @iinj1[acmag]=1
alter @iinj2[acmag]=1
alter @iinj3[acmag]=1
alter @iinj4[acmag]=1
ac dec 40 1 1g

* ---------------------------------------------------------------- loop gain
* T = (Tv * Ti - 1) / (Tv + Ti + 2), with Tv = -v(vo) / v(vf) from the first
* run and Ti the ratio of the current into the OTA to the current into the
* load from the second.
let k = 1
repeat 4
  let tv = -ac1.v(vo{$&k}) / ac1.v(vf{$&k})
  let ir = i(vinj{$&k})
  let ti = ir / (1 - ir)
  let loop{$&k} = (tv * ti - 1) / (tv + ti + 2)
  let mag{$&k} = mag(loop{$&k})
  let phase{$&k} = 180 / pi * cph(loop{$&k})
  let k = k + 1
end
meas ac ugf1 when mag1=1 cross=last
meas ac ugf2 when mag2=1 cross=last
meas ac ugf3 when mag3=1 cross=last
meas ac ugf4 when mag4=1 cross=last
meas ac phase_at1 find phase1 at=ugf1
meas ac phase_at2 find phase2 at=ugf2
meas ac phase_at3 find phase3 at=ugf3
meas ac phase_at4 find phase4 at=ugf4

let pm_mid            = 180 + phase_at1
let pm_low            = 180 + phase_at2
let pm_high           = 180 + phase_at3
let pm_lower          = (pm_low + pm_high - abs(pm_low - pm_high)) / 2
let pm_integrate_deg  = (pm_mid + pm_lower - abs(pm_mid - pm_lower)) / 2
let pm_reset_deg      = 180 + phase_at4
let ugf_integrate_khz = ugf1 / 1e3
let ugf_reset_khz     = ugf4 / 1e3

* ---------------------------------------------------------------- gain
* A0 is read at 1 Hz, far below the first pole, at both ends of the range.
let a0_mid_db       = db(mag1[0])
let a0_low_db       = db(mag2[0])
let a0_high_db      = db(mag3[0])
let a0_lower        = (a0_low_db + a0_high_db - abs(a0_low_db - a0_high_db)) / 2
let a0_db           = (a0_mid_db + a0_lower - abs(a0_mid_db - a0_lower)) / 2

* GBW is |A| times f at 100 kHz, on the single-pole slope of the OTA's own gain.
let gbw_mhz         = mag(ac1.gain_ota[200]) * real(ac1.frequency[200]) / 1e6
let lag_estimate_us = (1 + 10p / 2p) / (2 * pi * gbw_mhz)

echo "pm_integrate_deg = $&pm_integrate_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_integrate_khz = $&ugf_integrate_khz"
echo "ugf_reset_khz = $&ugf_reset_khz"
echo "a0_db = $&a0_db"
echo "pm_mid_deg = $&pm_mid"
echo "pm_low_deg = $&pm_low"
echo "pm_high_deg = $&pm_high"
echo "a0_mid_db = $&a0_mid_db"
echo "a0_low_db = $&a0_low_db"
echo "a0_high_db = $&a0_high_db"
echo "gbw_mhz = $&gbw_mhz"
echo "lag_estimate_us = $&lag_estimate_us"
.endc
.end
