* pleolum_bias settling from PD release on a 10 us supply ramp
* =============================================================================
* bias.sp -- drawn bias waking into the core's load
* =============================================================================

.param ramp    = 10u
.param idark   = 50p
* PD falls once the ramp passes 1.5 V, as in the macro's wake bench
.param t_pd    = {ramp * 1.5 / vdd}
.param t_end   = {t_pd + 200u}

* ----------------------------------------------------------------- supplies
Vdda_src vdda_src 0 pwl(0 0 {ramp} {vdd})
Vddd_src vddd_src 0 pwl(0 0 {ramp} {vddd})
Rdda vdda_src vdda 10
Rddd vddd_src vddd 10

* ----------------------------------------------------------------- controls
* The integrator stays in reset, as in the controller's warm-up, so the
* amplifier holds SUM and the photodiode at VLO throughout.
Vpd  pd_src  0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 5n} 0)
Rpd  pd_src  pd_in 1k
Rrst rst_src rst_in 1k
Vrst rst_src 0 pwl(0 0 {ramp} {vddd})
Xbuf_pd  pd_in  0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_1
Xbuf_rst rst_in 0 0 vddd vddd rst  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------- dark photodiode
Cpd   ipd 0 10p
Idark ipd 0 {idark}

* ----------------------------------------------------------------- bias and core
* The bias is the cell under test. The core is its load, as the core's
* schematic netlist.
Xdut vdda 0 pd_a rst ipd trip pleolum_afe

.include ../spice/pleolum_afe.spice
.include ../build/xschem/pleolum_ota.spice
.include ../build/xschem/pleolum_comp.spice
.include ../build/xschem/pleolum_reset.spice

.tran 20n {t_end} 0 100n

.control
set num_threads=1
save vdda pd_a xdut.vlo xdut.vhi
run

let t_end  = time[length(time) - 1]
let t_from = t_end - 20u
meas tran t_pd_fall when v(pd_a)=0.75 fall=1
let t_check = t_pd_fall + 34u

* references 34 us after release against their final means
let dv = v(xdut.vhi) - v(xdut.vlo)
meas tran dv_check  find dv          at=t_check
meas tran vlo_check find v(xdut.vlo) at=t_check
meas tran dv_end    avg  dv          from=t_from to=t_end
meas tran vlo_end   avg  v(xdut.vlo) from=t_from to=t_end

let dv_error_pct  = abs(dv_check  / dv_end  - 1) * 100
let vlo_error_pct = abs(vlo_check / vlo_end - 1) * 100
let settle_pct    = max(dv_error_pct, vlo_error_pct)
let dv_mv  = dv_end  * 1e3
let vlo_mv = vlo_end * 1e3
echo "dv_error_pct = $&dv_error_pct"
echo "vlo_error_pct = $&vlo_error_pct"
echo "dv_mv = $&dv_mv"
echo "vlo_mv = $&vlo_mv"
echo "settle_pct = $&settle_pct"
.endc
.end
