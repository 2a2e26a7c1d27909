* pleolum_bias line sensitivity, 1.5 to 1.95 V
* =============================================================================
* bias_line.sp -- I_B, dV and VLO against VDDA, powered up
* =============================================================================

Vdda vdda 0 1.5
Vpd  pd_a 0 0

Xdut vdda 0 pd_a vbp vbn vlo vhi pleolum_bias

* OTA tails on vbp, comparator tails on vbn
Xlp1 dlp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=20 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.207 nrs=0.207 sa=0 sb=0 sd=0
Xlp2 dlp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=20 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.181 nrs=0.181 sa=0 sb=0 sd=0
Vlp  dlp 0 1.0
Xln1 dln vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
Vln  dln 0 0.6

.control
set num_threads=1
dc Vdda 1.5 1.95 0.45

* ends of the supply range
let dv = v(vhi) - v(vlo)
let line_dv_pct  = 100 * (dv[1] / dv[0] - 1)
let line_ib_pct  = 100 * (v(xdut.nr)[1] / v(xdut.nr)[0] - 1)
let line_vlo_mv  = 1000 * (v(vlo)[1] - v(vlo)[0])
let m2_vds_mv    = 1000 * (v(xdut.n2)[0] - v(xdut.nr)[0])
let mk_vds_mv    = 1000 * (v(xdut.vpi)[0] - v(xdut.n2)[0])
echo "line_dv_pct = $&line_dv_pct"
echo "line_ib_pct = $&line_ib_pct"
echo "line_vlo_mv = $&line_vlo_mv"
echo "m2_vds_mv = $&m2_vds_mv"
echo "mk_vds_mv = $&mk_vds_mv"
.endc
.end
