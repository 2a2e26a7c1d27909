* pleolum_afe comparator trip level at one VOUT ramp rate
* =============================================================================
* comparator.sp -- trip level of the integrating VOUT against VHI
* =============================================================================

* The integrator runs from reset release on 20 nA and steps to the current
* under test 100 mV under VHI, so that the comparator sees its own driver,
* its own VHI and a ramp of the chosen rate. The OTA cannot follow its VLO
* port up to VHI at the slow corner, so a follower ramp is not used.
.csparam t_switch = {t_switch}
.csparam t_stop   = {t_stop}
.csparam vhi_dark = {vhi_dark}

* ----------------------------------------------------------------- supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ----------------------------------------------------------------- controls
Vpd  pd_src  0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
Vrst rst_src 0 pwl(0 {vddd} 40u {vddd} 40.005u 0)
Rpd  pd_src  pd_in  1k
Rrst rst_src rst_in 1k
Xbuf_pd  pd_in  0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_1
Xbuf_rst rst_in 0 0 vddd vddd rst  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------- photodiode
Cpd ipd 0 {cpd}
Iph ipd 0 pwl(0 {i_fast + idark} {t_switch} {i_fast + idark} {t_switch + 1u} {i_test + idark})

* ----------------------------------------------------------------- front end
Xdut vdda 0 pd_a rst ipd trip pleolum_afe
Xbuf_trip trip 0 0 vddd vddd trip_out sky130_fd_sc_hd__buf_1

.include afe.spice

.control
set num_threads=1
save rst trip vddd xdut.vout xdut.xcore.gb
tran 20n $&t_stop 0 100n

meas tran vddd_level find v(vddd) at=1u
let half = vddd_level / 2
meas tran t_rst when v(rst)=$&half fall=1

* VOUT as a straight line over 60 to 25 mV under VHI, after the step settles
let t_settled  = t_switch + 3u
let level_low  = vhi_dark - 60m
let level_high = vhi_dark - 25m
meas tran t_low  when v(xdut.vout)=$&level_low  rise=1 from=t_settled
meas tran t_high when v(xdut.vout)=$&level_high rise=1 from=t_settled
let rate = 35m / (t_high - t_low)

* The line at the trip, so that the comparator's kick on VOUT stays out
meas tran t_trip when v(trip)=$&half rise=1 from=t_settled
let vout_line_mv = (level_high + rate * (t_trip - t_high)) * 1e3
let trip_after_release_us = (t_trip - t_rst) * 1e6
let slope_mv_us = rate / 1e3

* The boost gate must stay near VDDA, or TRIP is forced instead of decided
meas tran gb_low min v(xdut.xcore.gb) from=t_rst to=t_trip
let gb_drop_v = vddd_level - gb_low

echo "slope_mv_us = $&slope_mv_us"
echo "vout_line_mv = $&vout_line_mv"
echo "trip_after_release_us = $&trip_after_release_us"
echo "gb_drop_v = $&gb_drop_v"
.endc
