* pleolum_afe linearity over 2 to 20 nA
* =============================================================================
* linearity.sp -- crossing time at ten log-spaced currents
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

* ----------------------------------------------------------------- front end
Xdut vdda 0 pd_a rst ipd trip pleolum_afe
Xbuf_trip trip 0 0 vddd vddd trip_out sky130_fd_sc_hd__buf_1

.include ../spice/pleolum_afe.spice

.control
set num_threads=1
save rst trip xdut.vout xdut.vhi
set delay_max = 0
set delay_min = 1e9
foreach current 2.000e-9 2.584e-9 3.338e-9 4.312e-9 5.572e-9 7.197e-9 9.298e-9 1.201e-8 1.551e-8 2.000e-8
  alterparam iph = $current
  reset
  let t_stop = 50u + 1.8e-12 / $current
  tran 50n $&t_stop 0 200n
  meas tran t_rst  when v(rst)=0.9  fall=1
  let trip_converting = v(trip) * (time gt t_rst)
  meas tran t_trip when trip_converting=0.9 rise=1
  let t_cross_us = (t_trip - t_rst) * 1e6
  echo "point $current $&t_cross_us"

  * comparator delay, from VOUT passing VHI to TRIP
  let vout_over = v(xdut.vout) - v(xdut.vhi) - 10 * (time lt t_rst)
  meas tran t_vhi when vout_over=0 rise=1
  let comp_delay_us = (t_trip - t_vhi) * 1e6
  echo "delay $current $&comp_delay_us"
  if comp_delay_us > $delay_max
    set delay_max = "$&comp_delay_us"
  end
  if comp_delay_us < $delay_min
    set delay_min = "$&comp_delay_us"
  end
end
echo "comp_delay_max_us = $delay_max"
echo "comp_delay_min_us = $delay_min"
.endc
.end
