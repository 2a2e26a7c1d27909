* =============================================================================
* pleolum.spice -- macro top: front end, controller and boundary cells
* =============================================================================

.include pleolum_afe.spice

.subckt pleolum vdda vddd vss ipd clk pd done
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

Xafe vdda vss pd_a rst ipd trip pleolum_afe

* ----------------------------------------------------------------- inputs
Xbuf_clk  clk  vss vss vddd vddd clk_in  sky130_fd_sc_hd__buf_1
Xbuf_pd   pd   vss vss vddd vddd pd_in   sky130_fd_sc_hd__buf_1
Xbuf_trip trip vss vss vddd vddd trip_in sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------- controller
* The RTL runs in Icarus behind d_cosim. The bridges only move levels
* between the cell buffers and the event-driven controller.
Ain  [clk_in pd_in trip_in] [clk_d pd_d trip_d] ctrl_in
Actl [clk_d pd_d trip_d] [rst_d pd_a_d done_d
+     c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] pleolum_ctrl
Aout [rst_d pd_a_d done_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+    [rst_x pd_a_x done_x c11_x c10_x c9_x c8_x c7_x c6_x c5_x c4_x c3_x c2_x c1_x c0_x] ctrl_out

* One threshold on the way in: a bridge input between two thresholds reads
* as unknown, and the RTL takes 0 to x and x to 1 as two rising clock edges.
.model pleolum_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pleolum_ctrl.vvp"]
.model ctrl_in  adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* ----------------------------------------------------------------- outputs
Xbuf_rst  rst_x  vss vss vddd vddd rst    sky130_fd_sc_hd__buf_1
Xbuf_pd_a pd_a_x vss vss vddd vddd pd_a   sky130_fd_sc_hd__buf_1
Xbuf_done done_x vss vss vddd vddd done   sky130_fd_sc_hd__buf_1
Xbuf_c11  c11_x  vss vss vddd vddd code11 sky130_fd_sc_hd__buf_1
Xbuf_c10  c10_x  vss vss vddd vddd code10 sky130_fd_sc_hd__buf_1
Xbuf_c9   c9_x   vss vss vddd vddd code9  sky130_fd_sc_hd__buf_1
Xbuf_c8   c8_x   vss vss vddd vddd code8  sky130_fd_sc_hd__buf_1
Xbuf_c7   c7_x   vss vss vddd vddd code7  sky130_fd_sc_hd__buf_1
Xbuf_c6   c6_x   vss vss vddd vddd code6  sky130_fd_sc_hd__buf_1
Xbuf_c5   c5_x   vss vss vddd vddd code5  sky130_fd_sc_hd__buf_1
Xbuf_c4   c4_x   vss vss vddd vddd code4  sky130_fd_sc_hd__buf_1
Xbuf_c3   c3_x   vss vss vddd vddd code3  sky130_fd_sc_hd__buf_1
Xbuf_c2   c2_x   vss vss vddd vddd code2  sky130_fd_sc_hd__buf_1
Xbuf_c1   c1_x   vss vss vddd vddd code1  sky130_fd_sc_hd__buf_1
Xbuf_c0   c0_x   vss vss vddd vddd code0  sky130_fd_sc_hd__buf_1

* estimated wire loads on the control nets into the analog
Crst_wire  rst  vss 10f
Cpd_a_wire pd_a vss 20f

.ends pleolum
