* sourceslew deck: sky130_fd_sc_hd__mux2i_1, @CORNER@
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
VA0 a0_drv 0 PWL(0 0 1 0)
VA0P a0_drv a0 0
VA1 a1_drv 0 PWL(0 0 1 0)
VA1P a1_drv a1 0
VS s_drv 0 PWL(0 0 1 0)
VSP s_drv s 0

XDUT a0 a1 s vgnd vnb vpb vpwr y sky130_fd_sc_hd__mux2i_1
CLY y 0 1f

.control
@CONTROL@
.endc
.end
