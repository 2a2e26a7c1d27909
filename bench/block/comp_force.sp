* pleolum_comp over-range input
* =============================================================================
* comp_force.sp -- force_n levels that set and release TRIP
* =============================================================================

* ----------------------------------------------------------------- points
.param vhi  = {vdd < 1.6 ? 0.85 : (vdd > 1.9 ? 0.95 : 0.9)}
.param vlo  = {vhi - 0.5}
.param near = 0.02

* ----------------------------------------------------------------- fixtures
* vbn from a diode-connected unit device at the typical unit current
Vdda_b vdda_b 0    {vdd}
Ibn    vdda_b vbn  14.2n
XMbn   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* comparator with its own supply and a 20 fF load
.subckt force_cell vdda inp inn pd_a force_n vbn
Xdut vdda 0 pd_a vbn inp inn out force_n pleolum_comp
Cout out 0 20f
.ends

* ----------------------------------------------------------------- instances
* force_n falls from vdd to 0 over 100 us and returns, with VOUT at VLO (the
* start of a conversion) and 20 mV below VHI (its end)
Vforce force 0 PWL(0 {vdd} 5u {vdd} 105u 0 205u {vdd})

Vd_lo  vdda_lo 0 {vdd}
Vp_lo  inp_lo  0 {vlo}
Vn_lo  inn_lo  0 {vhi}
Xlo    vdda_lo inp_lo inn_lo 0 force vbn force_cell

Vd_hi  vdda_hi 0 {vdd}
Vp_hi  inp_hi  0 {vhi - near}
Vn_hi  inn_hi  0 {vhi}
Xhi    vdda_hi inp_hi inn_hi 0 force vbn force_cell

* asleep with force_n low, as the integrator holds it in sleep, and high
Vpd_sl pd_sl   0 {vdd}
Vz_sl  zero_sl 0 0
Vd_sl  vdda_sl 0 {vdd}
Xsl    vdda_sl zero_sl zero_sl pd_sl zero_sl zero_sl force_cell
Vd_sh  vdda_sh 0 {vdd}
Xsh    vdda_sh zero_sl zero_sl pd_sl vdda_sh zero_sl force_cell

.control
set num_threads=1
tran 10n 205u 0 50n

* ----------------------------------------------------------------- levels
let half = v(vdda_lo)[0] / 2
meas tran force_lo_set     find v(force) when v(xlo.out)=$&half rise=1
meas tran force_lo_release find v(force) when v(xlo.out)=$&half fall=1
meas tran force_hi_set     find v(force) when v(xhi.out)=$&half rise=1
let force_set_v     = force_lo_set
let force_release_v = force_lo_release
let force_set_hi_v  = force_hi_set
let force_drop_v    = v(vdda_lo)[0] - force_lo_set
echo "force_set_v = $&force_set_v"
echo "force_release_v = $&force_release_v"
echo "force_set_hi_v = $&force_set_hi_v"
echo "force_drop_v = $&force_drop_v"

* ----------------------------------------------------------------- currents
* untouched, forced and asleep
meas tran i_idle avg i(vd_lo) from=1u to=5u
meas tran i_held avg i(vd_lo) from=100u to=110u
meas tran i_sl   avg i(vd_sl) from=50u to=200u
meas tran i_sh   avg i(vd_sh) from=50u to=200u
let i_vdda_na         = -i_idle * 1e9
let i_forced_na       = -i_held * 1e9
let i_sleep_pa        = -i_sl * 1e12
let i_sleep_unheld_pa = -i_sh * 1e12
echo "i_vdda_na = $&i_vdda_na"
echo "i_forced_na = $&i_forced_na"
echo "i_sleep_pa = $&i_sleep_pa"
echo "i_sleep_unheld_pa = $&i_sleep_unheld_pa"
.endc
.end
