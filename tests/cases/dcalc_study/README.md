# Cases of the dcalc agreement study's own tests

make_cases.py writes every file here:

    build/venv/bin/python tests/cases/dcalc_study/make_cases.py

Each corner folder holds the same two designs, each as CASE.v, CASE.sdc in ns and pF and CASE.ps_ff.sdc with every number a thousand times in ps and fF, laid out as the study reads them (`sourceslew study dcalc --cases tests/cases/dcalc_study`).

| case | design | what it exercises |
|---|---|---|
| chain | a, inv_1, nand2_1 (B tied high), a21oi_1 (A2 tied high, B1 tied low), nor3_4 (B and C tied low), clkbuf_8, y; 700 fF on y | pin pairs that constants disable, a 5 ps input transition on the first index_1 value, clkbuf_8's load past the end of index_2 |
| mixed | nand2_1 on a and b, mux2i_1 with A0, A1 and S live, fa_2 with A, B and CIN live, ebufn_2 with TE_B from a port, then inv_1 | two-input stages, both groups of mux2i_1 S and fa_2 SUM, three-state enable and disable arcs, b's 1 ns transition past index_1 and cout's 200 fF past index_2 at tt_025C_1v80, the zero slew of the disable arcs below inv_1's index_1 |

tied.v and tied.sdc are inv_1 driving A of fa_2 with B and CIN tied low and COUT left open. OpenSTA searches only the positive_unate group of A to SUM under these constants (R7), keeps the pairs of B and CIN in its report though the pins are tied, and reports the arrival at y; the parser tests read that report. tied.dcalc.txt is the output of `sta -no_init -no_splash -exit sourceslew/tcl/dcalc.tcl` in OpenSTA 3.1.0 with SOURCESLEW_LIBERTY=lib/sourceslew_hd_tt_025C_1v80.lib, SOURCESLEW_NETLIST=tests/cases/dcalc_study/tied.v, SOURCESLEW_TOP=tied and SOURCESLEW_SDC=tests/cases/dcalc_study/tied.sdc, as make_cases.py runs it.
