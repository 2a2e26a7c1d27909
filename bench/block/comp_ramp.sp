* pleolum_comp trip points, delay, kick-back and sleep current
* =============================================================================
* comp_ramp.sp -- comparator on slow and fast input ramps
* =============================================================================

* ----------------------------------------------------------------- points
.param vhi  = {vdd < 1.6 ? 0.85 : (vdd > 1.9 ? 0.95 : 0.9)}
.param span = 0.06
.param near = 0.02

* ----------------------------------------------------------------- fixtures
* vbn from a diode-connected unit device at the typical unit current
Vdda_b vdda_b 0    {vdd}
Vddd   vddd   0    {vdd}
Ibn    vdda_b vbn  14.2n
XMbn   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* Next stage: the transistors of sky130_fd_sc_hd__buf_1, typed in here
* because block decks take no .include.
.subckt buf_1_load a vpwr vgnd
X0 vgnd mid x vgnd sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 mid a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X2 mid a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X3 vpwr mid x vpwr sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends

* comparator with its own supply, input sources and load
.subckt comp_cell vdda inp_src inn_src pd_src vbn vddd
Rp   inp_src inp  1k
Rn   inn_src inn  10Meg
Cn   inn     0    10f
Rpd  pd_src  pd_a 1k
Xdut vdda 0 pd_a vbn inp inn out vdda pleolum_comp
Xbuf out vddd 0 buf_1_load
.ends

* ----------------------------------------------------------------- instances
* static trip points at 0.25 mV/us
Vd_s   vdda_s 0 {vdd}
Vn_s   inn_s  0 {vhi}
Vp_s   inp_s  0 PWL(0 {vhi-near} 5u {vhi-near} 165u {vhi+near} 170u {vhi+near} 330u {vhi-near})
Xs     vdda_s inp_s inn_s 0 vbn vddd comp_cell

* pair at the ends of the inn range
Vd_lo  vdda_lo 0 {vdd}
Vn_lo  inn_lo  0 0.75
Vp_lo  inp_lo  0 PWL(0 {0.75-near} 5u {0.75-near} 165u {0.75+near} 170u {0.75+near} 330u {0.75-near})
Xlo    vdda_lo inp_lo inn_lo 0 vbn vddd comp_cell
Vd_hi  vdda_hi 0 {vdd}
Vn_hi  inn_hi  0 1.05
Vp_hi  inp_hi  0 PWL(0 {1.05-near} 5u {1.05-near} 165u {1.05+near} 170u {1.05+near} 330u {1.05-near})
Xhi    vdda_hi inp_hi inn_hi 0 vbn vddd comp_cell

* ramps at 1, 5 and 10 mV/us, the macro's slopes at 2, 10 and 20 nA
Vd_1   vdda_1 0 {vdd}
Vn_1   inn_1  0 {vhi}
Vp_1   inp_1  0 PWL(0 {vhi-span} 5u {vhi-span} 125u {vhi+span} 130u {vhi+span} 250u {vhi-span})
X1     vdda_1 inp_1 inn_1 0 vbn vddd comp_cell
Vd_5   vdda_5 0 {vdd}
Vn_5   inn_5  0 {vhi}
Vp_5   inp_5  0 PWL(0 {vhi-span} 5u {vhi-span} 29u {vhi+span} 32u {vhi+span} 56u {vhi-span})
X5     vdda_5 inp_5 inn_5 0 vbn vddd comp_cell
Vd_10  vdda_10 0 {vdd}
Vn_10  inn_10  0 {vhi}
Vp_10  inp_10  0 PWL(0 {vhi-span} 5u {vhi-span} 17u {vhi+span} 20u {vhi+span} 32u {vhi-span})
X10    vdda_10 inp_10 inn_10 0 vbn vddd comp_cell

* sleep from 20 us, vbn clamped as the bias block does
Vd_sl  vdda_sl 0 {vdd}
Vn_sl  inn_sl  0 {vhi}
Vp_sl  inp_sl  0 {vhi+span}
Vpd_sl pd_sl   0 PWL(0 0 20u 0 20.005u {vdd})
Ibn_sl vdda_b  vbn_sl 14.2n
XMb_sl vbn_sl vbn_sl 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XMc_sl vbn_sl pd_sl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xsl    vdda_sl inp_sl inn_sl pd_sl vbn_sl vddd comp_cell

.control
set num_threads=1
tran 5n 330u 0 20n

* ----------------------------------------------------------------- trip points
let half = v(vdda_s)[0] / 2
meas tran vn_dc    find v(xs.inn) at=4u
meas tran vp_rise  find v(xs.inp) when v(xs.out)=$&half rise=1
meas tran vp_fall  find v(xs.inp) when v(xs.out)=$&half fall=1
let trip_rise_mv = (vp_rise - vn_dc) * 1e3
let trip_fall_mv = (vp_fall - vn_dc) * 1e3
let hyst_mv      = trip_rise_mv - trip_fall_mv
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hyst_mv = $&hyst_mv"

meas tran vplo_rise find v(xlo.inp) when v(xlo.out)=$&half rise=1
meas tran vplo_fall find v(xlo.inp) when v(xlo.out)=$&half fall=1
meas tran vphi_rise find v(xhi.inp) when v(xhi.out)=$&half rise=1
meas tran vphi_fall find v(xhi.inp) when v(xhi.out)=$&half fall=1
let trip_rise_lo_mv = (vplo_rise - 0.75) * 1e3
let hyst_lo_mv      = (vplo_rise - vplo_fall) * 1e3
let trip_rise_hi_mv = (vphi_rise - 1.05) * 1e3
let hyst_hi_mv      = (vphi_rise - vphi_fall) * 1e3
echo "trip_rise_lo_mv = $&trip_rise_lo_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "trip_rise_hi_mv = $&trip_rise_hi_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"

* ----------------------------------------------------------------- delay
* Measured from the time the input passes inn plus the static rising trip.
let thr = vn_dc + trip_rise_mv / 1e3
meas tran tin_10  when v(x10.inp)=$&thr rise=1
meas tran tout_10 when v(x10.out)=$&half rise=1
meas tran tin_5   when v(x5.inp)=$&thr rise=1
meas tran tout_5  when v(x5.out)=$&half rise=1
meas tran tin_1   when v(x1.inp)=$&thr rise=1
meas tran tout_1  when v(x1.out)=$&half rise=1
let delay_us   = (tout_10 - tin_10) * 1e6
let delay_5_us = (tout_5 - tin_5) * 1e6
let delay_1_us = (tout_1 - tin_1) * 1e6
echo "delay_us = $&delay_us"
echo "delay_5_us = $&delay_5_us"
echo "delay_1_us = $&delay_1_us"

* ----------------------------------------------------------------- kick on inn
meas tran inn_max max v(x10.inn) from=0 to=32u
meas tran inn_min min v(x10.inn) from=0 to=32u
let kick_mv = max(inn_max - vn_dc, vn_dc - inn_min) * 1e3
echo "kick_mv = $&kick_mv"

* ----------------------------------------------------------------- currents
* converting (out low), tripped (out high) and asleep
meas tran i_low  avg i(vd_10) from=1u to=5u
meas tran i_high avg i(vd_10) from=17.5u to=20u
meas tran i_sl   avg i(vd_sl) from=100u to=330u
meas tran out_sl max v(xsl.out) from=100u to=330u
let i_vdda_na  = -i_low * 1e9
let i_trip_na  = -i_high * 1e9
let i_sleep_na = -i_sl * 1e9
let out_sleep_mv = out_sl * 1e3
echo "i_vdda_na = $&i_vdda_na"
echo "i_trip_na = $&i_trip_na"
echo "i_sleep_na = $&i_sleep_na"
echo "out_sleep_mv = $&out_sleep_mv"

* ----------------------------------------------------------------- headroom
let vds_pair_s  = vecmin(min(v(xs.xdut.d1), v(xs.xdut.d2)) - v(xs.xdut.tail))
let vds_pair_hi = vecmin(min(v(xhi.xdut.d1), v(xhi.xdut.d2)) - v(xhi.xdut.tail))
let vds_pair_v  = min(vds_pair_s, vds_pair_hi)
let vds_tail_v  = min(vecmin(v(xlo.xdut.tail)), vecmin(v(xs.xdut.tail)))
echo "vds_pair_v = $&vds_pair_v"
echo "vds_tail_v = $&vds_tail_v"
.endc
.end
