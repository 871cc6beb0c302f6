# Cases of the SDF read-back study

`sourceslew study sdf` runs every case of the dcalc agreement study (tests/cases/dcalc/CORNER), the cases of this folder and the mapping design (tests/cases/mapping/addsel.v mapped by Yosys and ABC onto each library). The files here are written by hand.

| file | contents |
|---|---|
| mux2i_s.v | mux2i_1 with A0, A1 and S from ports, followed by inv_1 |
| fa_sum.v | fa_2 with A, B and CIN from ports, SUM followed by inv_1 and COUT on a port |
| CASE.sdc | the case's constraints in ns and pF, in which the case's input (S or A) rises at 0.5 ns and falls at 0 |
| CASE.ps_ff.sdc | the same constraints in ps and fF, for the library rewritten by `sourceslew rescale` |
| addsel.ps_ff.sdc | tests/cases/mapping/addsel.sdc in ps and fF |
| hand/two_stage.v, .sdc, .sdf | inv_1 and nand2_1 with an SDF written by hand, whose arrivals tests/test_sdf_study.py adds up by hand |

The input of mux2i_s and fa_sum reaches one output transition from both of its edges through two timing groups, and it rises late and falls early, so that one IOPATH for both edges would move the late arrival at y.
