# OpenSTA reference cases for the calculator

Each case is a flat netlist of the project's cells with lumped loads and its constraints in two copies. CASE.sdc is in ns and pF for the libraries written in those units, and CASE.ps_ff.sdc in ps and fF for the typical library rewritten by `sourceslew rescale`. make_expected.py refuses a ps and fF copy whose numbers are not exactly a thousand times those of the ns and pF one.

make_expected.py runs report.tcl in OpenSTA on every case and library and writes CASE.LIBRARY.json beside them:

    build/venv/bin/python tests/cases/calc/opensta/make_expected.py [--case NAME] [--library NAME] [--out FOLDER]

| library | file |
|---|---|
| tt_025C_1v80 | lib/sourceslew_hd_tt_025C_1v80.lib |
| ss_n40C_1v20 | lib/sourceslew_hd_ss_n40C_1v20.lib |
| tt_025C_1v80_ps_ff | lib/sourceslew_hd_tt_025C_1v80.lib rewritten in ps and fF into a temporary folder |

| case | design | what it exercises |
|---|---|---|
| chain | a, inv_1, nand2_1 (B tied high), a21oi_1 (A2 tied high, B1 tied low), clkbuf_8, y; 2.5 fF on n1, 30 fF on n3, 700 fF on y | a 5 ps input transition on the first index_1 value; a21oi_1's load in the last index_2 interval at tt_025C_1v80 and past it at ss_n40C_1v20; clkbuf_8's load past index_2 and its input slew in the last index_1 interval (tt_025C_1v80) or past it (ss_n40C_1v20) |
| two_input | nand2_1 on a and b, then inv_1 driving 55 fF; a arrives 1 ns after b | worst paths from a and best from b; b's 0.9 ns transition past index_1 at tt_025C_1v80; inv_1's load in the last index_2 interval |
| two_input_swapped | two_input with the arrivals of a and b swapped | worst paths from b and best from a |
| load | inv_1 driving output port x (4 fF `-pin_load` and 2 fF `-wire_load`), inv_1 and nand2_1; 9.9066 fF on y1; 60 fF `-max` and 20 fF `-min` on y2; b with `-rise` and `-fall` transitions | the load sum of two receivers and a port; a load on an index_2 value of inv_1 at tt_025C_1v80; other loads in the late and early pass, 60 fF in the last index_2 interval at tt_025C_1v80 and past it at ss_n40C_1v20 |
| ebufn | ebufn_2 with A from a and TE_B from te_b (0.3 ns late), Z on 10 fF of net load and inv_1 | enable and disable arcs of TE_B, Z's own capacitance in its load, Z's early slew of zero from the disable arc and the receiver's lookup below index_1 |
| mux | mux2i_1 with A0, A1 and S from ports, S rising at 0.8 ns and falling at 0.2 ns, then inv_1 | both groups of S to Y: the latest fall of Y comes from S rising through negative_unate, the latest rise from S rising through positive_unate |
| required | inv_1 and nand2_1 from a, b and c to five outputs on a 10 ns clock with its fall at 4 ns; b and c launched on the falling edge; y1 with a 2 ns output delay, y2 with rise and fall `-max` and a `-min` delay, y3 and y4 (`-max` only) captured on the falling edge, y5 without output delay; c with a rise transition only | required times and slacks against both clock edges, a violated setup check on y4, unconstrained paths on y4 (min) and y5, and c falling from a slew of zero |

No case ties a side input that would drop a timing group, because the calculator refuses such constants until side-state arcs are built.

The first key of each JSON file, made_by, names the script, the OpenSTA version (`sta -version`) and the command that ran. The units are OpenSTA's own from report_units, and every time and capacitance is written in seconds and farads. For every output port and edge, late (report_checks -path_delay max -unconstrained) and early (min) give the arrival, the startpoint and each stage's instance, pins, edges, input slew, load, delay, output slew and arrival, as OpenSTA prints them with six decimals. Each path also gives its path group, the capture clock and edge, the capture edge time, the output delay, the data required time and the slack, each null where OpenSTA reports the path as unconstrained. The script checks that the required time is the capture edge less the output delay within OpenSTA's single-precision arithmetic, and that MET or VIOLATED agrees with the sign of the slack. The slews are those of the pins, merged over every arc into them. Each stage names the timing type and sense of the one report_dcalc arc that joins its pins and edges, and a path is marked disable where a stage is a three_state_disable arc. dcalc lists report_dcalc of every pin pair of every instance in both passes, with each arc's input slew, load, delay and slew, and tied names the constant on a tied input pin.

tests/test_opensta_cases.py checks the parser and makes two cases on two libraries again, which must equal the committed files. tests/test_calc_opensta.py compares the calculator with every file, within half of the last printed digit (0.5 fs, 0.5 aF for a load) plus 1e-6 of the value for OpenSTA's single-precision arithmetic, required times and slacks included.
