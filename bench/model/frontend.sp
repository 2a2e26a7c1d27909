* pleolum_afe crossing time at one photocurrent
* =============================================================================
* frontend.sp -- extracted front end converting one current
* =============================================================================

.csparam iph = {iph}

* ----------------------------------------------------------------- supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ----------------------------------------------------------------- controls
* PD released at 5 us, rst released 35 us later, as the controller does
Vpd  pd_src  0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
Vrst rst_src 0 pwl(0 {vddd} 40u {vddd} 40.005u 0)
Rpd  pd_src  pd_in  1k
Rrst rst_src rst_in 1k
Xbuf_pd  pd_in  0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_1
Xbuf_rst rst_in 0 0 vddd vddd rst  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------- photodiode
Cpd ipd 0 {cpd}
Iph ipd 0 {iph + idark}

* ----------------------------------------------------------------- front end
Xdut vdda 0 pd_a rst ipd trip pleolum_afe
Xbuf_trip trip 0 0 vddd vddd trip_out sky130_fd_sc_hd__buf_1

.include afe.spice

.control
set num_threads=1
save rst trip vddd
let t_stop = 50u + 1.8e-12 / iph
tran 50n $&t_stop 0 200n

meas tran vddd_level find v(vddd) at=1u
let half = vddd_level / 2
meas tran t_rst when v(rst)=$&half fall=1
let trip_converting = v(trip) * (time gt t_rst)
meas tran t_trip when trip_converting=$&half rise=1
let t_cross_us = (t_trip - t_rst) * 1e6
echo "t_cross_us = $&t_cross_us"
.endc
