* gc_ctrl co-simulation wrapper

* The deck that includes this file must define the model gc_ctrl_vvp itself,
* with the absolute path of the RTL that `make rtl` compiles:
*   .model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]
* d_cosim opens the file from the run folder, and signoff replaces $ROOT in the
* deck alone, never in an included file.
*
* Place one instance per deck. A second Icarus instance in the same ngspice
* process finds the VVP runtime already used and crashes.
*
* Raise PD after t = 0, or run CLK from the start. d_cosim sets the inputs
* before Icarus arms the flip-flops, so a PD that is already high at t = 0
* resets the logic only on the first rising CLK edge, and the outputs read 0
* until then.

.subckt gc_ctrl CLK PD SEL GAIN0 GAIN1 S3 SH GA GB HOLD READY VDDD VSS

* inputs to logic levels
ainputs [%vd(CLK VSS) %vd(PD VSS) %vd(SEL VSS) %vd(GAIN0 VSS) %vd(GAIN1 VSS)]
+ [clk_d pd_d sel_d gain0_d gain1_d] gc_ctrl_in

* sequencer
* ivlng binds the input vector to the module's inputs and the output vector to
* its outputs, each in the order the module declares them, not by name. Keep
* both vectors in the module's port order.
alogic [clk_d pd_d sel_d gain0_d gain1_d] [s3_d sh_d ga_d gb_d hold_d ready_d] gc_ctrl_vvp

* outputs at VDDD levels
aoutputs [s3_d sh_d ga_d gb_d hold_d ready_d]
+ [%vd(S3 VSS) %vd(SH VSS) %vd(GA VSS) %vd(GB VSS) %vd(HOLD VSS) %vd(READY VSS)] gc_ctrl_out

* Use one threshold at VDDD/2 with no undefined band, because an unknown
* level on CLK would give Icarus two rising edges for one. The levels follow
* the global parameter vddd, which every corner sets equal to the VDDD supply.
.model gc_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model gc_ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=1n t_fall=1n

.ends gc_ctrl
