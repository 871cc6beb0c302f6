* sourceslew deck: sky130_fd_sc_hd__nor3_4, @CORNER@
.lib "@MODELS@" @PROCESS@
.include "@SUBCKT@"
.temp @TEMP@
.option noinit
.param vdd=@VDD@

VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0

* input drivers and their 0 V current probes
VA a_drv 0 PWL(0 0 1 0)
VAP a_drv a 0
VB b_drv 0 PWL(0 0 1 0)
VBP b_drv b 0
VC c_drv 0 PWL(0 0 1 0)
VCP c_drv c 0

XDUT a b c vgnd vnb vpb vpwr y sky130_fd_sc_hd__nor3_4
CLY y 0 1f

.control
@CONTROL@
.endc
.end
