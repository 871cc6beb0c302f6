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

The places on an index are an inner index value, the middle of an interval short of the last, 0.4 of the way along the last interval, and half the last interval past the end. A value keeps the fewest digits, four at least, that hold it at its place. Every set_input_transition and set_load of a case follows a comment that names the instance pin, the place and the timing group whose index it is placed on. The chains and the other pins of an instance take transitions and loads between index values.

A load is placed on the total net capacitance: the pins on the net, the driver's own included (Z of ebufn_2), and the set_load. On an output port, -rise and -fall loads put both edges on the same total. OpenSTA takes neither option on a net, so there the edge of less pin capacitance lands slightly lower, in the same interval.

Side inputs are tied to 1'b0 or 1'b1 in the first state, in counting order, under which every timing group of the timed pins keeps its sense, because the calculator refuses constants that would make OpenSTA drop a group (design review, R7). It also refuses a constant on any input of a three-state output. The inputs of mux2i_1 with S timed, of fa_2 and of ebufn_2 are therefore driven from ports.

With the committed libraries each corner has 11 cases, 130 instances and 497 timing groups of instances with a stage, 994 pairs of input and output edge a pass. Over the three corners, both passes and both units that is 66 runs of each tool and 11,928 stages.
