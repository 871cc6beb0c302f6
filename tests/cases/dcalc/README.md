# Cases of the dcalc agreement study

The cases are written by `sourceslew study dcalc --write-cases` (sourceslew/studies/dcalc_cases.py) from the written libraries lib/sourceslew_hd_CORNER.lib and the cells, functions and three_state conditions of config/library.toml, one folder per built corner. They are generated, and a change goes into the generator, never into the files. tests/test_dcalc_cases.py writes them again into a temporary folder and compares every byte, so a change of the libraries shows there until the cases are written again.

Each case CASE is three files:

| file | contents |
|---|---|
| CASE.v | one flat module named CASE |
| CASE.sdc | the constraints in the library's units, ns and pF |
| CASE.ps_ff.sdc | the same constraints with every time and capacitance a thousand times larger, in ps and fF, for the library rewritten by `sourceslew rescale` |

| case | design |
|---|---|
| one per written cell, named by the cell | four instances for each timing group, each on ports of its own. Instance k puts the transition of the group's pin at place k and the load on the group's output at place k + n, n being the group's number in the cell. |
| chain_first | every cell in library order and the first cell again, each stage entered at its first input pin and going on from the first output that the pin reaches |
| chain_last | the same, entered at the last input pin and going on from the last output |
| two_input | a stage of every cell whose first and last input pins can switch with the other inputs tied (nand2_1, a21oi_1 with A2 high, nor3_4 with B low, fa_2 with B low). One input arrives late, by the library's default_max_transition rounded to two digits, and one of the two comes through inv_1, so the worst and the best path start at different inputs. |
| states_tied | a chain of its own for each side state below: a port, inv_1, the cell entered at the pin named, inv_1 and a port. The side inputs named are tied to 1'b0 or 1'b1, the others come from ports, and the cell's other outputs drive ports. |
| states_case | the same chains with every side input named on a port of its own that set_case_analysis holds at the value |

The side states of the states cases:

| cell | chain pin and output | side inputs held |
|---|---|---|
| a21oi_1 | B1 to Y | A1 and A2 low; A1 low and A2 high; A1 high and A2 low; A1 alone high (R34); none |
| mux2i_1 | A1 to Y, A0 to Y, S to Y | S high; S low; none |
| fa_2 | A to SUM | B and CIN low (R7); CIN alone low; none |

The places on an index are an inner index value, the middle of an interval short of the last, 0.4 of the way along the last interval, and half the last interval past the end. A value keeps the fewest digits, four at least, that hold it at its place. Every set_input_transition and set_load of a case follows a comment that names the instance pin, the place and the timing group whose index it is placed on. The chains and the other pins of an instance take transitions and loads between index values.

A load is placed on the total net capacitance: the pins on the net, the driver's own included (Z of ebufn_2), and the set_load. On an output port, -rise and -fall loads put both edges on the same total. OpenSTA takes neither option on a net, so there the edge of less pin capacitance lands slightly lower, in the same interval.

In the cell, chain and two-input cases, side inputs are tied to 1'b0 or 1'b1 in the first state, in counting order, under which every timing group of the timed pins keeps its sense, so that those cases time the arrivals of every group. The inputs of a three-state cell are never tied there, and the inputs of mux2i_1 with S timed and of fa_2 are driven from ports. The states cases hold the states in which OpenSTA drops groups. In a library with conditional groups, the instances of a conditional group in its cell's case tie the side inputs in the first state in which its when is true, so that it alone carries the arrivals of its pin pair, and the instances of a default group with conditional twins leave the side inputs to ports, so that every group of the pair carries them.

With the committed libraries, which hold no conditional group, each corner has 13 cases, 196 instances and 1,258 pairs of input and output edge a pass, 56 of them dropped by the constants, and 177 output ports. Over the three corners, both passes and both units that is 78 runs of each tool, 15,096 stages and 4,248 endpoint arrivals.
