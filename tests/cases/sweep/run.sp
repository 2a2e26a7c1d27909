* run at tt, 1.8 V, 27 C
.model pleolum_ctrl d_cosim simulation="ivlng" sim_args=["./cosim1415"]
.end
