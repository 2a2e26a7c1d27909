* =============================================================================
* integrator_loop.spice -- integrator with its loads, for loop and noise runs
* =============================================================================

* ---------------------------------------------------------------- one loop
* The loop is broken at VOUT, between the OTA output (vo) and the node that
* feeds Cf, the reset switch and the comparator (vf).
*
* The integrating state has no DC path around Cf. Ibal returns the photodiode
* current into SUM, and 10 GOhm in series with vhold across Cf sets VOUT at
* VLO + vhold. Both are open above a few hertz. The bias block and the
* comparator are the real ones, so VLO, VHI and both bias lines are loaded
* as in the macro.
.subckt integrator_loop vdda vo vf rst vhold=0.3 ibal=10.05n
Vpd     pd_a  0  0
Xbias   vdda 0 pd_a vbp vbn vlo vhi pleolum_bias

Xota    vdda 0 pd_a vbp vlo sum vo gb pleolum_ota
XCF1    cft vf sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
XCF2    cft vf sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
XCF3    cft vf sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
XCF4    cft vf sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
Xrst    sum vf rst 0 pleolum_reset
XRS     sum cft 0 sky130_fd_pr__res_high_po w=0.35 l=1146
XRIN    ipd sum 0 sky130_fd_pr__res_high_po w=0.35 l=129
Xcomp   vdda 0 pd_a vbn vf vhi trip gb pleolum_comp

Cpd     ipd   0     10p
Ipd     ipd   0     10.05n
Ibal    0     sum   {ibal}
Rhold   vf    hold  10G
Vhold   hold  sum   {vhold}

* wire loads as in the core
Csum    sum   0     15f
Cwire   vf    0     60f
Cipd    ipd   0     20f
Ctrip   trip  0     5f
.ends

* Leaf schematics with their estimated wire loads. The drawn core's
* extraction holds no separate amplifier, so this bench keeps the loop on the
* schematic at every corner.
.include ../build/xschem/pleolum_ota.spice
.include ../build/xschem/pleolum_comp.spice
.include ../build/xschem/pleolum_reset.spice
