* pleolum_core crossing time at 10 nA
* =============================================================================
* core.sp -- drawn core converting 10 nA on the schematic bias
* =============================================================================

.param iph = 10n
.param idark = 50p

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
Cpd ipd 0 10p
Iph ipd 0 {iph + idark}

* ----------------------------------------------------------------- bias and core
* The front end as the macro holds it. The bias block is not drawn, so its
* schematic is included here.
Xdut vdda 0 pd_a rst ipd trip pleolum_afe
Xbuf_trip trip 0 0 vddd vddd trip_out sky130_fd_sc_hd__buf_1

.include ../spice/pleolum_afe.spice
.include ../build/xschem/pleolum_bias.spice

.control
set num_threads=1
save rst trip xdut.vlo xdut.vhi
tran 50n 240u 0 200n

meas tran t_rst  when v(rst)=0.9 fall=1
let trip_converting = v(trip) * (time gt t_rst)
meas tran t_trip when trip_converting=0.9 rise=1
let t_cross_us = (t_trip - t_rst) * 1e6
echo "t_cross_us = $&t_cross_us"

meas tran vlo_rst find v(xdut.vlo) at=t_rst
meas tran vhi_rst find v(xdut.vhi) at=t_rst
let dv_mv = (vhi_rst - vlo_rst) * 1e3
echo "dv_mv = $&dv_mv"
.endc
.end
