* sourceslew deck: sky130_fd_sc_hd__ebufn_2, @CORNER@
.lib "@MODELS@" @PROCESS@
.include "@SUBCKT@"
.temp @TEMP@
.option noinit
.param vdd=@VDD@
* precharge level of the released output, taken up at a reset
.param zstart=0

VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0

* input drivers and their 0 V current probes
VA a_drv 0 PWL(0 0 1 0)
VAP a_drv a 0
VTE_B te_b_drv 0 PWL(0 0 1 0)
VTE_BP te_b_drv te_b 0

XDUT a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2
CLZ z 0 1f
.ic v(z)={zstart}

.control
@CONTROL@
.endc
.end
