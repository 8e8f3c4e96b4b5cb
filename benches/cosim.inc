* control logic in Icarus
.model korrmac_ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/korrmac_ctrl.vvp"] delay=1p
