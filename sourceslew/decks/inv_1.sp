* sourceslew deck: sky130_fd_sc_hd__inv_1, @CORNER@
.lib "@MODELS@" @PROCESS@
.include "@SUBCKT@"
.temp @TEMP@
.option noinit
.param vdd=@VDD@

VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0

* input driver and its 0 V current probe
VA a_drv 0 PWL(0 0 1 0)
VAP a_drv a 0

XDUT a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
CLY y 0 1f

.control
@CONTROL@
.endc
.end
