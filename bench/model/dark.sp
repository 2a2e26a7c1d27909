* pleolum_afe reset release with no photocurrent
* =============================================================================
* dark.sp -- start error, summing-node drift and references
* =============================================================================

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
* The bench photodiode with its capacitance and no current at all
Cpd ipd 0 {cpd}

* ----------------------------------------------------------------- front end
Xdut vdda 0 pd_a rst ipd trip pleolum_afe
Xbuf_trip trip 0 0 vddd vddd trip_out sky130_fd_sc_hd__buf_1

.include afe.spice

.control
set num_threads=1
save rst vddd xdut.vout xdut.vlo xdut.vhi
tran 100n 250u 0 500n

meas tran vddd_level find v(vddd) at=1u
let half = vddd_level / 2
meas tran t_rst when v(rst)=$&half fall=1

* VLO is read 100 ns ahead of the edge, outside the switch's charge injection
let t_before = t_rst - 100n
meas tran vlo_release find v(xdut.vlo) at=t_before
let vlo_release_mv = vlo_release * 1e3
echo "vlo_release_mv = $&vlo_release_mv"

* samples after release: time (us), VOUT - VLO and VHI - VLO (mV)
let k = 0
while k < 41
  let t_after = 5u + k * 5u
  let t_at = t_rst + t_after
  meas tran vout_at find v(xdut.vout) at=t_at
  meas tran vhi_at  find v(xdut.vhi)  at=t_at
  let t_after_us = t_after * 1e6
  let vout_mv = (vout_at - vlo_release) * 1e3
  let vhi_mv  = (vhi_at - vlo_release) * 1e3
  echo "sample $&t_after_us $&vout_mv $&vhi_mv"
  let k = k + 1
end
.endc
