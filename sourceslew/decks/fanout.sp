* sourceslew deck: sky130_fd_sc_hd__inv_1 driving @FANOUT@ sky130_fd_sc_hd__inv_1 loads, @CORNER@
.lib "@MODELS@" @PROCESS@
.include "@SUBCKT@"
.temp @TEMP@
.option noinit
.param vdd=@VDD@

VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0

VA a 0 PWL(0 0 1 0)
XDUT a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
@LOADS@

.control
@CONTROL@
.endc
.end
