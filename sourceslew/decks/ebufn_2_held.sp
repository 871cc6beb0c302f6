* sourceslew deck: sky130_fd_sc_hd__ebufn_2 with Z held by a source, @CORNER@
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
VTE_B te_b_drv 0 PWL(0 0 1 0)
VTE_BP te_b_drv te_b 0

* the source that holds or ramps Z, and its probe
VZ z_drv 0 PWL(0 0 1 0)
VZP z_drv z 0

XDUT a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.control
@CONTROL@
.endc
.end
