* pleolum_bias unit currents on vbp and vbn
* =============================================================================
* bias_units.sp -- current of one unit device on each bias line
* =============================================================================

Vdda vdda 0 {vdd}
Vpd  pd_a 0 0
Xdut vdda 0 pd_a vbp vbn vlo vhi pleolum_bias

* unit devices at their working drain voltages
Xup dp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
Vdp dp 0 0.8
Xun dn vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
Vdn vdda dn 0.8

.control
set num_threads=1
tran 0.2u 100u
let i_unit_p_na = -i(Vdp)[length(time) - 1] * 1e9
let i_unit_n_na = -i(Vdn)[length(time) - 1] * 1e9
let i_vdda_na = -i(Vdda)[length(time) - 1] * 1e9
echo "i_unit_p_na = $&i_unit_p_na"
echo "i_unit_n_na = $&i_unit_n_na"
echo "i_bias_na = $&i_vdda_na"
.endc
.end
