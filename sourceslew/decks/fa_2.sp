* sourceslew deck: sky130_fd_sc_hd__fa_2, @CORNER@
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
VCIN cin_drv 0 PWL(0 0 1 0)
VCINP cin_drv cin 0

* one load capacitor per output; both carry the point's load
XDUT a b cin vgnd vnb vpb vpwr cout sum sky130_fd_sc_hd__fa_2
CLCOUT cout 0 1f
CLSUM sum 0 1f

.control
@CONTROL@
.endc
.end
