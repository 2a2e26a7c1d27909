* pleolum_afe crossing time at 5 nA
* =============================================================================
* mismatch.sp -- one mismatch sample of the crossing time
* =============================================================================

.param iph = 5n
.param idark = 50p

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
Cpd ipd 0 10p
Iph ipd 0 {iph + idark}

* ----------------------------------------------------------------- front end
Xdut vdda 0 pd_a rst ipd trip pleolum_afe
Xbuf_trip trip 0 0 vddd vddd trip_out sky130_fd_sc_hd__buf_1

.include ../spice/pleolum_afe.spice

.control
set num_threads=1
save rst trip xdut.vlo xdut.vhi
tran 50n 380u 0 200n
meas tran t_rst  when v(rst)=0.9  fall=1
let trip_converting = v(trip) * (time gt t_rst)
meas tran t_trip when trip_converting=0.9 rise=1
meas tran vhi_rst find v(xdut.vhi) at=t_rst
meas tran vlo_rst find v(xdut.vlo) at=t_rst
let t_cross_us = (t_trip - t_rst) * 1e6
let dv_mv = (vhi_rst - vlo_rst) * 1e3
echo "t_cross_us = $&t_cross_us"
echo "dv_mv = $&dv_mv"
.endc
.end
