# OpenSTA reference cases for the calculator

Each case is a flat netlist of the project's cells with lumped loads and its constraints in two copies. CASE.sdc is in ns and pF for the libraries written in those units, and CASE.ps_ff.sdc in ps and fF for the typical library rewritten by `sourceslew rescale`. make_expected.py refuses a ps and fF copy whose numbers are not exactly a thousand times those of the ns and pF one.

make_expected.py runs report.tcl in OpenSTA on every case and library and writes CASE.LIBRARY.json beside them:

    build/venv/bin/python tests/cases/calc/opensta/make_expected.py [--case NAME] [--library NAME] [--out FOLDER]

| library | file |
|---|---|
| tt_025C_1v80 | lib/sourceslew_hd_tt_025C_1v80.lib |
| ss_n40C_1v20 | lib/sourceslew_hd_ss_n40C_1v20.lib |
| tt_025C_1v80_ps_ff | lib/sourceslew_hd_tt_025C_1v80.lib rewritten in ps and fF into a temporary folder |
| states_tt_025C_1v80 | tests/cases/calc/states/states.lib, the typical library's inv_1, a21oi_1, mux2i_1 and fa_2 with a conditional group for each side state (tests/cases/calc/states/write_library.py) |

The states cases run on states_tt_025C_1v80 alone, every other case on the first three libraries.

| case | design | what it exercises |
|---|---|---|
| chain | a, inv_1, nand2_1 (B tied high), a21oi_1 (A2 tied high, B1 tied low), clkbuf_8, y; 2.5 fF on n1, 30 fF on n3, 700 fF on y | a 5 ps input transition on the first index_1 value; a21oi_1's load in the last index_2 interval at tt_025C_1v80 and past it at ss_n40C_1v20; clkbuf_8's load past index_2 and its input slew in the last index_1 interval (tt_025C_1v80) or past it (ss_n40C_1v20) |
| two_input | nand2_1 on a and b, then inv_1 driving 55 fF; a arrives 1 ns after b | worst paths from a and best from b; b's 0.9 ns transition past index_1 at tt_025C_1v80; inv_1's load in the last index_2 interval |
| two_input_swapped | two_input with the arrivals of a and b swapped | worst paths from b and best from a |
| load | inv_1 driving output port x (4 fF `-pin_load` and 2 fF `-wire_load`), inv_1 and nand2_1; 9.9066 fF on y1; 60 fF `-max` and 20 fF `-min` on y2; b with `-rise` and `-fall` transitions | the load sum of two receivers and a port; a load on an index_2 value of inv_1 at tt_025C_1v80; other loads in the late and early pass, 60 fF in the last index_2 interval at tt_025C_1v80 and past it at ss_n40C_1v20 |
| ebufn | ebufn_2 with A from a and TE_B from te_b (0.3 ns late), Z on 10 fF of net load and inv_1 | enable and disable arcs of TE_B, Z's own capacitance in its load, Z's early slew of zero from the disable arc and the receiver's lookup below index_1 |
| mux | mux2i_1 with A0, A1 and S from ports, S rising at 0.8 ns and falling at 0.2 ns, then inv_1 | both groups of S to Y: the latest fall of Y comes from S rising through negative_unate, the latest rise from S rising through positive_unate |
| states | b1, inv_1, a21oi_1 B1 with A1 and A2 from ports, inv_1, y; a1 and a2 rise at 85 ps and fall at 15 ps, b1 at 100 ps | the best path to y rising runs through B1 in its fastest state (!A1&!A2, 0.4 of the default's delay) and the worst through the default group, at the same input slew and load; the best path to y falling comes from a1 through A1's conditional group |
| states_a1 | states with a1 and a2 at 200 ps and set_case_analysis 1 on a1 | A1 high makes !A1&!A2 and !A1&A2 false and no when true, so the best paths run through B1's A1&!A2 group (0.9 of the default) and the default stays live (R34) |
| required | inv_1 and nand2_1 from a, b and c to five outputs on a 10 ns clock with its fall at 4 ns; b and c launched on the falling edge; y1 with a 2 ns output delay, y2 with rise and fall `-max` and a `-min` delay, y3 and y4 (`-max` only) captured on the falling edge, y5 without output delay; c with a rise transition only | required times and slacks against both clock edges, a violated setup check on y4, unconstrained paths on y4 (min) and y5, and c falling from a slew of zero |

The first key of each JSON file, made_by, names the script, the OpenSTA version (`sta -version`) and the command that ran. The units are OpenSTA's own from report_units, and every time and capacitance is written in seconds and farads. For every output port and edge, late (report_checks -path_delay max -unconstrained) and early (min) give the arrival, the startpoint and each stage's instance, pins, edges, input slew, load, delay, output slew and arrival, as OpenSTA prints them with six decimals. Each path also gives its path group, the capture clock and edge, the capture edge time, the output delay, the data required time and the slack, each null where OpenSTA reports the path as unconstrained. The script checks that the required time is the capture edge less the output delay within OpenSTA's single-precision arithmetic, and that MET or VIOLATED agrees with the sign of the slack. The slews are those of the pins, merged over every arc into them. Each stage names the timing type, sense and when of the report_dcalc arc that joins its pins and edges, and a path is marked disable where a stage is a three_state_disable arc. report.tcl lists the groups of each pin pair with their cond before report_dcalc, in the order that report_dcalc prints them, and of several conditional groups on one pair and edge the stage takes the one whose delay report_checks printed; when is the library's text of the group whose when is the same function as OpenSTA's cond (A1*!A2 for A1&!A2), null for a group without one. dcalc lists report_dcalc of every pin pair of every instance in both passes, with each arc's input slew, load, delay and slew, and tied names the constant on a tied input pin.

tests/test_opensta_cases.py checks the parser and makes two cases on two libraries again, which must equal the committed files. tests/test_calc_opensta.py compares the calculator with every file, when included, within half of the last printed digit (0.5 fs, 0.5 aF for a load) plus 1e-6 of the value for OpenSTA's single-precision arithmetic, required times and slacks included.

The hand calculation in tests/test_calc_opensta.py takes y rising in the states case. B1 of u2 rises at 28.268 ps into 5.056417 fF (inv_1 A's fall_capacitance and 3 fF of set_load). The default group's cell_fall, interpolated bilinearly from its four entries between the index values 0.013705 and 0.037565 ns and 0.0045697 and 0.0064027 pF, gives 33.988 ps, which is OpenSTA's late delay, and 0.4 of it, 13.595 ps, is the early delay of !A1&!A2. Each stage's arrival is the arrival before it plus its delay.
