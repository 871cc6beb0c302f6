* sourceslew deck: sky130_fd_sc_hd__a21oi_1, @CORNER@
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
VA1 a1_drv 0 PWL(0 0 1 0)
VA1P a1_drv a1 0
VA2 a2_drv 0 PWL(0 0 1 0)
VA2P a2_drv a2 0
VB1 b1_drv 0 PWL(0 0 1 0)
VB1P b1_drv b1 0

XDUT a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a21oi_1
CLY y 0 1f

.control
@CONTROL@
.endc
.end
