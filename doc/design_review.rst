Design review
=============

Each finding below is a case against the first plan, on ordinary operation, on limits, errors and
mode changes, or on the budgets. It names the case that fails, its severity, what was done, and the
test or run that covers it. A part that is not built yet is covered by its row in signoff/pending,
which carries the rule the finding adds. R13 to R15 were found by reading the plan and were not
simulated. R16 was found by the first characterisation run, R17 by a second testbench of a21oi_1
with its own decks and measures, and R18 to R21 by a review of the second change to the plan, with
OpenSTA 3.1.0, ngspice and Yosys run on small cases. R22 was found by the limits study on the first
run of clkbuf_8, R23, R24, R26, R27 and R28 by the first runs of mux2i_1 and fa_2, and R25 while
looking into a failure of tests/test_interrupt.py in which a stopped deck kept no points. R29 to R32
were found by a review of the third change to the plan, which read the plan and the budgets. R33 was
found by the first characterisation of ebufn_2, and R34 by a review of the plan for side-state arcs,
which ran OpenSTA 3.1.0 on a hand-written four-group cell. R35 and R36 come from the fourth review
of the plan, after a trial of the commands on a fresh clone at commit a63e047 found three that
overwrote committed files, and R37 and R38 from the same review, which ran ngspice on its own
ebufn_2 deck at ss_n40C_1v20.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - ebufn_2 driving 5 fF of set_load at tt_025C_1v80. OpenSTA looks up at 7.754 fF because it adds
       Z's own capacitance to the net; a calculator that sums only the load pins misses by 15%.
     - high
     - The calculator sums every pin on the net, the driver included. index_2 is the total net
       capacitance, so the external capacitor on Z is index_2 less Z's capacitance for the output
       edge, and Z's index_2 starts at that capacitance plus 0.5 fF.
     - tests/test_deck.py (the external load of Z's points), tests/test_three_state.py (max_capacitance
       of Z); the calculator's load sum is not built: release:calculator
   * - R2
     - signoff's arcs check loads Z of ebufn_2 with index_2 as the external capacitor, which counts Z's
       capacitance twice under the convention of R1.
     - high
     - Seen in signoff's run on the libraries with ebufn_2: 33 of its 48 Z items failed, and our deck
       loaded as signoff loads it gave signoff's values back within 2.4%. The Z items stand under one
       row whose reason starts with 'tool:'. The Z load study simulates every one of them again with
       the capacitor at index_2 less Z's capacitance, within 5% or 2 ps, until the path SPICE study's
       ebufn_2 stages stand in. No other arcs item may be pending.
     - the Z load study in make signoff (tests/test_zload.py); the guard refuses any other arcs row
       (tests/test_pending.py); release:study/path_spice
   * - R3
     - One merged IOPATH for the two timing groups of mux2i_1 S or fa_2 SUM is applied by OpenSTA to
       both input edges and moves arrivals by tens of picoseconds.
     - high
     - Edge-qualified IOPATH entries. Where an output transition follows from both input edges of a
       pin pair, the writer gives the pair an entry for each input edge ((posedge S) and (negedge S)).
     - tests/test_sdf_writer.py (mux2i_1 S and fa_2 A to SUM written per input edge);
       tests/test_sdf_study.py (a merged entry moves the arrival and misses); the SDF read-back
       study's cases mux2i_s and fa_sum, in which S or A rises at 0.5 ns and falls at 0, at three
       corners in both unit sets
   * - R4
     - Arrivals equal "to the digits written" fail on rounding, and net arcs are never annotated.
     - high
     - OpenSTA's arrival must equal the start of its path plus the written IOPATH values along it,
       within half of the last written digit a stage and OpenSTA's single precision. Annotation is
       counted on cell arcs only, and the arcs from pins tied in the netlist, which OpenSTA counts and
       the writer leaves out, must be the unannotated ones.
     - the SDF read-back study in make test (every dcalc case, mux2i_s, fa_sum and the mapping design
       at three corners in both unit sets); tests/test_sdf_study.py (the hand-written SDF of a
       two-stage chain with its arrivals added by hand, an arrival just past its bound)
   * - R5
     - A disable deck that pulls Z through 10 kohm starts with Z off its rail, so no point can be
       measured.
     - high
     - Z is held by a source at half the swing and the delay runs to its current falling to 10%.
       The second simulation holds Z at a quarter of the swing.
     - the three-state disable study at each corner; tests/test_three_state_decks.py (a current that
       never falls fails its point)
   * - R6
     - OpenSTA carries disable arcs to the next stage; a calculator that ends them at Z moves the best
       arrival downstream by 116 ps.
     - high
     - Disable arcs propagate as in OpenSTA and such arrivals are marked.
     - not built: release:calculator, release:study/dcalc_agreement
   * - R7
     - fa_2 with B and CIN tied low: propagating both senses of A to SUM gives 605.8 ps against
       OpenSTA's 505.1 ps.
     - high
     - The sense of the output's function in the related pin is evaluated under the constants of the
       instance, and the transitions of a sense it rules out carry no arrival, as in OpenSTA. Their
       slews still merge at the output.
     - tests/test_calc.py (fa_2 A to SUM with B and CIN tied low, nand2_1 with B tied low); the dcalc
       cases states_tied and states_case (fa_2 with B and CIN low, mux2i_1 with S high and low) at three
       corners in both unit sets; parser in tests/test_states.py
   * - R8
     - The time_unit_ignored fault scales indices, values and SDC times together, so a study that
       converts OpenSTA's numbers with the calculator's own unit sees no miss.
     - medium
     - The study reads OpenSTA's units from report_units and compares the ps and fF variant with its
       original. The reader's unit handling is built and tested (1ps to 1ns, any multiple of ff or
       pf, refusal of a library with no unit).
     - not built: release:fault/time_unit_ignored; reader in tests/test_liberty_reader.py
   * - R9
     - Gating the Python read of the kit's 13 MB Liberty on a multiple of OpenSTA's read time fails
       on an idle tokenizer alone, and a limit in seconds breaks the rule that limits are counts.
     - medium
     - The read time is a recorded figure, never a gate. read_header stops at the first cell, so the
       kit header is read without the whole file.
     - not built as a figure: release:calculator; header read in tests/test_liberty_reader.py
   * - R10
     - The CI sample at the refinement caps needs about 35,000 points and the whole CI about
       77 minutes on two cores.
     - high
     - CI replays the committed sample's index values with no refinement (sourceslew characterise
       --replay). Refinement runs only in make lib.
     - tests/test_replay.py, the sample step of make test and the CI time of every landing
   * - R11
     - An AC second simulation of pin capacitance depends on its bias by more than the bound.
     - high
     - The second simulation keeps the definition (charge over swing) and changes the route: current
       through the 0 V probe, a ramp four times longer, another light load, within 3%.
     - sourceslew study pincap in make test, tests/test_pincap.py, Z of ebufn_2 included (ramped by
       its source with the driver off, read at its probe)
   * - R12
     - a21oi_1 B1 to Y crosses zero delay near 1.7 fF at 1.4 ns, where solver noise alone exceeds
       0.2% of the delay.
     - medium
     - The quarter-step repeat passes within 0.2% or 10 fs, whichever is larger.
     - tests/test_convergence.py; every deck of every run repeats one point
   * - R13
     - The path study simulates only the worst and best path of each chain. From TE_B of ebufn_2 the
       best path at a heavy load is a disable arc, which has no edge to simulate, and the worst covers
       only the slower enable edge. The faster enable table could be off by a factor of 2 unseen,
       because dcalc agreement reads the same table.
     - high
     - The enable path to each Z edge is simulated on its own, with A tied to that edge's final value
       and Z precharged to the opposite rail, and disable arcs are never picked as a path to simulate.
     - not built: release:study/path_spice (rule in its row)
   * - R14
     - SDF read-back compares OpenSTA's arrivals with the sum of the written values only, so a writer
       that halves every delay, swaps minimum and maximum or takes another instance's delay passes.
     - high
     - Every value parsed from the SDF is also compared with the calculator's delay for its
       instance, arc, edge and min or max, within half of the last written digit.
     - the SDF read-back study in make test; the faults sdf_halved, sdf_min_max_swapped and
       sdf_neighbour (tests/faults), each planted by tests/test_sdf_study.py and by signoff's faults
       check, under which every arrival still equals its written sum and the comparison with the
       calculator misses
   * - R15
     - With 0 to Z at 100 ps and 1 to Z at 115 ps, a writer that swaps cell_rise and cell_fall of the
       disable arc stays within the 25% bound of the second simulation.
     - medium
     - The bound is also applied to the swapped pair, and the study fails when that pair passes, at
       an input transition where the two delays differ by more than the bound.
     - tests/test_disable_study.py (a swapped pair within the bound, edges that lie too close at every
       transition, the tables swapped by tests/faults/disable_swap.patch) and the fault disable_swap;
       open until ebufn_2 is in lib/ (release:study/three_state_disable)
   * - R16
     - inv_1 A to Y at both corners and a21oi_1 B1 to Y at ss_n40C_1v20 missed the refinement bound
       (2% or 0.8 ps at every cell centre) when refinement stopped at its first caps (14 points an
       axis, 400 a series, four passes). The knee where the output edge stops following the load and
       starts following the input runs diagonally through the grid, so rectilinear refinement needs
       points on both axes across it.
     - high
     - The caps follow from need. With them lifted the arcs needed at most 18 points an axis, 433
       points a series and four refinement passes, and the caps are now 36, 800 and 10. Every axis
       whose midpoints miss the bound is split. Every arc of both libraries meets the bound, and inv_1
       is written at both corners.
     - tests/test_refinement.py (a diagonal knee refined to the bound within the caps, and a listed
       miss with each cap one short); reports/characterise.txt, which gives each arc's grid, passes,
       points and largest centre error
   * - R17
     - a21oi_1 B1 to Y is written in its slowest side state (A1=1, A2=0), as signoff expects of a
       timing group without ``when``. The other states are faster, by up to 51.6% in cell_rise at
       tt_025C_1v80 (25.4 ps against 52.5 ps at 5 ps and 0.5 fF, the make lib run in
       reports/characterise.txt; the second testbench found 52%), so a best arrival through B1 is
       later than the circuit's.
     - high
     - Every combinational group of more than one state is written again as one conditional group
       per state beside the default, with ``when`` and ``sdf_cond`` over every side input and that
       state's own tables from the same points, so that an early analysis can see the fastest
       state. The calculator's use of them is not built yet.
     - tests/test_two_sense.py (the conditional groups of fa_2 and mux2i_1 as written and read back);
       tests/test_replay.py (the sample's a21oi_1 with its three on its sub-grid, a conditional group
       off its default's index values refused); tests/test_liberty_writer.py (OpenSTA and Yosys read
       them with no warning); tests/test_default_states.py (the groups that get them, 25 a corner);
       the calculator: release:side_state_arcs
   * - R18
     - A cell with a default B1 to Y group (0.50 ns) and conditional groups of 0.20, 0.40 and 0.45 ns:
       with A1=0 and A2=1 set as constants OpenSTA 3.1.0 reports 0.40 ns late and early and drops the
       default, and with no constants its early pass takes the default's slew too. A calculator that
       drops only the groups whose ``when`` is false and uses the conditional groups alone for early
       paths would be 17% off OpenSTA on fa_2 A to SUM with B and CIN tied low at ss_n40C_1v20.
     - high
     - Both passes use every group of the pin pair, the default included. Where constants make some
       ``when`` true, the groups whose ``when`` is false and the default are dropped. The slew at the
       output is merged over every group, the dropped ones included, as OpenSTA merges it.
     - tests/test_calc_states.py (two conditional groups in both orders, three with the fastest in
       each place, a ``when`` made true, the slews of dropped groups); the OpenSTA reference cases
       states and states_a1, states with its hand calculation of the two lookups (tests/test_calc_opensta.py); the cell case
       of a21oi_1 and the states cases written from the hand-written library of conditional groups and
       studied against OpenSTA (tests/test_dcalc_cases.py); the libraries' conditional groups:
       release:side_state_arcs
   * - R19
     - signoff checks a default group against its slowest state only when it has no conditional
       twins. With twins it brackets the default between the fastest and slowest state, so any fa_2
       SUM fall default from 2.73 to 4.61 ns would pass, and the default is what late timing uses on
       every instance whose side inputs are free.
     - high
     - ``sourceslew study states``, run by make test on lib/ and on the sample built in CI, fails
       where a default entry differs from the largest conditional entry at the same point as
       written, and where a conditional group is missing, repeated or does not name exactly one
       state. Refinement checks the default's own tables and every state's at the same bound. Path
       study cases with free side inputs in the slowest state are not built.
     - tests/test_default_states.py (a default one written digit below its largest state, two states
       in both orders, three with the middle one largest, and each garbled conditional group with its
       cell, group and line); tests/test_refinement.py (a knee in one side state alone refined, and a
       listed miss with each cap one short); release:study/path_spice
   * - R20
     - A node with ``.ic`` still starts at the old value after ``alterparam`` or ``alter`` without
       ``reset``, so ebufn_2's enable points of the second edge would start at their final rail, fail,
       and take the cell out.
     - medium
     - Decks set ramps and loads with ``alter``. A unit of ebufn_2's timing circuit carries a head,
       ``alterparam zstart=V`` and ``reset``, which a script writes wherever the precharge level
       differs from the head in force, and always for its first unit, because a parameter outlives
       the reset and the script.
     - tests/test_deck.py (points after others equal decks of their own, heads written once a run);
       tests/test_three_state_decks.py (Z precharged to each rail in one script, and the second point
       failing without heads)
   * - R21
     - With the caps set from need and no number on the sample, a sample of a21oi_1 and ebufn_2 at
       three corners at 24 points an axis costs about 30 minutes at planning costs, and CI reaches 62
       minutes; reporting the CI time after each change finds that only after a failed landing.
     - medium
     - The committed sample is held by count against the CI budget and the measured cost of a point.
       A sample cell whose grids would pass it kept fewer arcs, named in ``sample_arcs`` of
       config/library.toml, until R31 replaced that with fewer cells.
     - tests/test_sample.py
   * - R22
     - The pre-run's bisection took its time step as 1/160 of its window, and the window grows with
       the load past 10 fF for weak cells. clkbuf_8 is strong, so at 556.5 fF its 774 ps edge had a
       window 56 times too long and a step to match. The pre-run put that edge at 773.56 ps where the
       timing deck gives 737.95 ps, and max_capacitance at tt_025C_1v80 came out 4.6% low.
     - high
     - The step is that of an edge of max_transition at every load. The window grows from the
       bracket's bottom once a step has passed there, which keeps the heavy steps short. clkbuf_8's
       max_capacitance at tt_025C_1v80 is 583.62 fF, within 0.01% in the limits study.
     - the limits study at every corner; tests/test_limits.py (the step does not grow with the load)
   * - R23
     - The window of a timing point was the input ramp and eight expected output transitions. fa_2's
       SUM follows internal stages and starts to move a delay after the input: in the first run at
       tt_025C_1v80, A, B and CIN to SUM negative_unate failed at 5 ps and 0.5 fF, SUM having fallen
       only from 1.8 V to 1.64 V when a 0.19 ns window ended, and the three arcs and the cell were
       left out.
     - high
     - The pre-run's light point of each series measures its delay as well, and the window of every
       point of the series adds two of those delays (``settle_delays`` in config/library.toml).
       In the make lib run recorded in reports/characterise.txt, A rising with B low and CIN high
       gives SUM's fall 269.8 ps after the input at 5 ps and 0.5 fF, with a 28.5 ps transition, at
       tt_025C_1v80.
     - tests/test_deck.py (the window of a series with a delay, and of one without)
   * - R24
     - The pre-run ran one ``.control`` bisection over all series of a cell in one process. fa_2 has
       36 series, 564 pre-run points at about 0.55 s each at tt_025C_1v80 (191 in the first 105 s),
       about five minutes a corner on one core while the other cells end in seconds.
     - medium
     - Each series has a bisection of its own, split among the workers by count, and an output's
       largest load is the least over its series. The pre-run of mux2i_1 and fa_2 at tt_025C_1v80
       took 70 s on six workers. The runs start costliest first (points times devices).
     - tests/test_limits.py (least load in both orders, a tie, each series' deck with the other output
       idle)
   * - R25
     - ngspice's ``echo`` writes a line word by word to the unbuffered output (three writes for
       ``@point 22 begin``), so a kill can cut the line short. The parser read ``@point 4`` as an
       unrecognised line outside a point and failed every point of the stopped deck, so an interrupt
       kept none of its points and the rerun simulated them again. Whether that cut caused the test
       failure is not known: the failure did not come back, and the test's wait of 6000 polls of 10 ms
       also ran out on one loaded core, interrupting the run before its first timing points.
     - low
     - The runner drops the last line of a run with a non-zero exit status when it has no newline.
       The test waits until 21 points have ended or the run has ended, with no other limit.
     - tests/test_measure.py (a stopped log cut in five places keeps its ended point)
   * - R26
     - A group's transition tables held the transition of the state with the largest delay. Where
       two states' delays cross, that transition jumps: fa_2 B to SUM negative_unate, SUM falling at
       tt_025C_1v80, A0 CIN1 gives 421.81 ps and 76.01 ps at 282.22 ps and 18.959 fF, and A1 CIN0
       425.52 ps and 82.47 ps at 297.57 ps (first run, COUT at 0.5 fF). The centre between them
       missed its fall_transition by 3.27 ps (3.92%) after 800 points a series, and fa_2 was left out.
     - high
     - Each table takes its own largest value over the states, so a transition table holds the
       largest transition, whichever state gave the delay; both are continuous in the point. The
       late pass keeps the largest slew at a pin, and a larger input slew gives the next stage a
       larger delay, so the table errs late. The state of every entry of each table is kept.
     - tests/test_two_sense.py (the slower state and the larger transition from different states,
       in both orders)
   * - R27
     - A point loaded only the output it measured, and fa_2's other output held 0.5 fF. SUM depends
       on COUT's load where COUT switches too: CIN falling with A low and B high at 5 ps and
       46.629 fF at tt_025C_1v80 gives SUM's rise 538.82 ps with COUT at 0.5 fF and 518.79 ps with
       COUT at 46.629 fF (a second simulation of that point with both loads). signoff's arcs check
       loads every output with the point's load and gave 518.9 to 520.4 ps at that grid point, so
       every SUM negative_unate table ran up to 3.7% slow of it.
     - medium
     - Where another output switches in a series, each timing point runs with it at five loads from
       0.5 fF to its max_capacitance in equal ratios, and the table holds the centre of the least
       and the largest run; elsewhere one run with it at 0.5 fF. The pre-run and the capacitance
       points load every output with the point's load. The runs of a SUM point lie up to 8.79% apart
       (ss_n40C_1v20, make at commit ec3973e), and the other-output load study, at points and loads
       between those of characterisation, gives at most 4.61% (runs at commit ec3973e).
     - tests/test_other_output.py (the loads, the centre worked out, a peak between the ends);
       tests/test_otherload.py; tests/test_deck.py; the other-output load study at three corners in CI
   * - R28
     - The step was 1/160 of an estimate that adds 0.1 of the input ramp to the light-load transition,
       as a single stage's edge slows with its input. mux2i_1 S to Y falling with A0 high and A1 low
       goes through an internal stage and stays sharp: at ss_n40C_1v28, a 3925 ps input and 0.5 fF
       its edge is 49.6 ps, the step was 4.09 ps or more (the ramp's share alone, 0.1 of 6542 ps over
       160), and the quarter-step repeat moved the transition by 0.27%, past the 0.2% bound, which
       stopped the run. At the same input a21oi_1's edges are 235 ps
       and more on steps of 4.3 to 6.3 ps.
     - high
     - The pre-run measures each series' light-load transition at the slowest input as well, and a
       point's step is held to 1/40 of the edge that those transitions give, linear in the ramp, with
       the load term. A stored point is reused only at the step and stop planned now. The larger of
       the two light-load delays also widens every window of the series, which made a replayed point
       of the CI sample cost 0.378 s of ngspice process time against 0.047 s; a window that follows
       the ramp is not built yet.
     - tests/test_deck.py (a sharp edge holds the step, a slow one leaves it, the edge between the
       two inputs); tests/test_store.py (a stored point of another step is simulated again)
   * - R29
     - A process kept across the refinement passes of fa_2 at ss_n40C_1v20 on eight workers ends only
       after its last pass. With the process as the unit of storage an interrupt in pass 3 loses the
       base pass and passes 1 and 2, and a dead process fails every pass it held and takes fa_2 out. A
       hash of the sourced circuit alone reuses every stored point after a change to the pass
       scripts, such as a new step rule, and a script inherits the levels and options of the script
       before.
     - high
     - The pass script is the unit. Its units are stored in one write when its end has been read, a
       process that ends during a script fails that script alone, a unit's key hashes the circuit,
       the ngspice settings, the options that open every script and the unit's own lines, and each
       script sets its options and issues one ``reset`` first.
     - tests/test_interrupt.py (an interrupt in the first refinement pass, whose rerun reuses the
       DC check, the pre-run and pass 0 and ends as an uninterrupted run); tests/test_runner.py (a
       killed process fails only the script in flight); tests/test_store.py (a changed step or
       window rule, or changed ngspice settings, simulate the point again)
   * - R30
     - The CI sample's count left out series and model loads: inv_1 2, nand2_1 4, a21oi_1 10 and
       ebufn_2 6 give 22 series a corner, and two workers pay a load per cell and corner, 24 loads or
       about 168 core-seconds. A count without the loads admits too many points.
     - medium
     - tests/test_sample.py counts the series from the committed sample files and adds the model
       loads explicitly, one per sample cell, corner and core and one per corner for the fanout, at
       the measured cost of a load, beside the points at the measured cost of a replayed point.
     - tests/test_sample.py (the count worked out in the test, a budget just past in points and in loads)
   * - R31
     - Mapping onto a sample cell with arcs dropped passes untimed. The sample sheds a21oi_1 B1 to fit
       its count, as R21 allowed. ABC still maps a21oi_1 by its function, OpenSTA finds no B1 arc and
       says nothing, so a mapping check passes on a design with untimed pins.
     - high
     - The sample shrinks by whole cells or by a committed sub-grid (``sample_steps``), never by arcs,
       and ``sample_arcs`` is refused. The mapping study fails when a connected input of a mapped
       instance has no timing group to an output whose function depends on it. The sample holds every
       arc of inv_1, nand2_1, a21oi_1 (on every second index value) and clkbuf_8, clkbuf_8 because
       ABC's &nf mapper crashed on a library without a buffer.
     - tests/test_mapping.py (the committed sample with a21oi_1 B1 to Y removed fails; a design that
       maps to no cell fails; ebufn_2 without its A or its TE_B groups fails); tests/test_sample.py (``sample_arcs`` refused); tests/test_replay.py (a
       replayed sample that lacks a group is refused before simulating, a sub-grid keeps its values)
   * - R32
     - One repeated point a deck cannot judge a new step control. mux2i_1 at ss_n40C_1v20 has 1,452
       base points in eight decks, so the quarter-step repeat judges 8 of them, and nothing steers it
       to S at a 3.9 ns input, where a 50 ps output edge sits inside a 6.5 ns ramp. Under ngspice's
       own step control a quarter of the bound may change nothing where error control already steps
       finer.
     - high
     - ``sourceslew trial`` runs every point of the sample and of the slowest fa_2 and mux2i_1 groups
       both ways and compares each pair within 0.2% or 10 fs. With the largest step at twice the
       step, 50 of 7,264 pairs missed (0.45% at most), so step control is not adopted. Each script's
       repeated point is the one with the largest ratio of input ramp to expected output edge, and
       under step control its repeat also runs at a tighter reltol.
     - the trial's table in the manual; tests/test_deck.py (the repeated point of two candidates in
       both orders, with the step and under step control)
   * - R33
     - The disable delay to the first fall of Z's held current through a tenth catches the kick that
       TE_B's edge couples into Z. At ss_n40C_1v20 the 1 to Z current held at half the swing is
       4.6 uA, and below a 20 ps input the delay alternated between about -8 ps and 235 ps from one
       index value to the next; the arc missed at 36 points an axis and took ebufn_2 out. The last fall
       through a tenth then stepped by 3.5 ps at tt_025C_1v80, 124 ps at ss_n40C_1v28 and 223 ps at
       ss_n40C_1v20 between index values 0.01 ps apart, where a bump on the current's tail stopped
       crossing the level, and refinement took 15 to 18 passes to narrow each step. The last fall
       through half stepped by 3.2 ps and 6.8 ps at the two slow corners, at a bump left by the end of
       the input ramp.
     - high
     - The output counts as released at the hold plus the time that the magnitude of the held current
       spends above half its value before the edge, which equals the time of the fall where the
       magnitude falls through half once and grows only by the time a bump spends above it. The
       current must lie below half at the end of the window. The disable tables hold no step between
       adjacent index values and end in 3 to 6 passes.
     - tests/test_three_state.py (the measure in ngspice on a current of known crossings with a bump
       above half; a current at or above half at the end of the window, just past and just within, in
       both senses); tests/test_three_state_decks.py (a window that ends before the release fails);
       reports/characterise.txt (the disable tables and their passes); a sweep of 160 input
       transitions a corner in the manual (Three-state arcs)
   * - R34
     - A partial constant gives the wrong early delay. Case: a cell with a21oi_1's function whose B1
       to Y has a default group of 0.50 ns and conditional groups of 0.20 (``!A1&!A2``), 0.40
       (``!A1&A2``) and 0.45 ns (``A1&!A2``). With set_case_analysis 1 on A1 alone, two ``when``
       conditions are false and none is true, and OpenSTA reports 0.45 ns early and 0.50 ns late.
       The plan kept every group until some ``when`` was true, so the calculator would give 0.20 ns
       early, up to 51.6% off on the real a21oi_1.
     - high
     - Every conditional group whose ``when`` is false is dropped, and the default only where some
       ``when`` is true.
     - the dcalc case states_tied (a21oi_1 with A1 tied high, A2 from a port and B1 in the chain)
       written from the hand-written library of conditional groups, where the default and A1&!A2 stay
       live (tests/test_dcalc_cases.py), and states_tied and states_case on the written libraries at
       three corners in both unit sets; tests/test_calc_states.py (the four-group cell with A1 high by
       a tie, by set_case_analysis on its port and on its pin); the OpenSTA reference case states_a1
   * - R35
     - A cell that misses could not leave a library. In a ``make lib`` run in which fa_2 misses at the
       caps, the run must write a seven-cell library and list fa_2 with its error. The rule allowed a
       replacement only by a library that held every cell of the old one, so the write was refused
       after the whole run, or lib/ kept a stale fa_2 that signoff passes while the pending list calls
       it a miss.
     - high
     - The written cells are compared with the cells the run was asked for. A cell that was asked for
       and left out, with its pending row and measured error on the report's ``left out`` lines, may
       leave the file. A file that holds a cell the run was not asked for is refused before
       simulation, so a subset run needs another ``--out``, which moves the sample too. A corner that
       misses whole has its file removed and listed. NAME.lib.failed is no longer written.
     - tests/test_outputs.py (one cell of a two-cell run misses and leaves the file, listed with its
       error; a corner whose cells all miss has its file removed and listed; a one-cell run over the
       committed libraries or sample is refused before simulation; ``--out`` moves the sample)
   * - R36
     - The first line cannot show the writer of every output. A PNG starts with its magic bytes, an
       SDF with ``(DELAYFILE`` and a JSON report with ``{``, so none could be rewritten at its own
       path. reports/characterise.txt names the whole command line with ``--workers 5``, so a match on
       it would refuse ``make lib`` on eight workers.
     - medium
     - The match is on the subcommand and the path, never on the whole argument list. The subcommand
       is read from the first line where the format has a comment line (the first comment of a
       library), and from the record build/written.json of the repository where it has none (the
       JSON of ``calc``).
     - tests/test_outputs.py (each output kind run again to its own path: libraries, the report of
       ``make lib`` with another worker count, the CI replay, ``rescale``, ``calc --report`` and
       ``--json``, every study and the trial; a garbled record refused); tests/test_reference.py (the
       reference report run again)
   * - R37
     - A charge-based disable measure follows the window, not the cell. At ss_n40C_1v20, with Z held at
       0.6 V (4.624 uA) for 1 to Z, the charge delivered after TE_B's threshold is 1.017, 1.095 and
       1.132 fC for windows ending at 10, 30 and 58 ns, because the pull-up stack's internal node
       keeps discharging into Z, so the time to half of it moves from 55.8 to 76.5 ps at a 5 ps input
       and from 612 to 1086 ps at 428.86 ps.
     - medium
     - No charge is used. The release time is taken from the held current's magnitude against half its
       held value, and a point whose current has not fallen below half by the end of its window fails,
       so a longer window leaves the delay unchanged.
     - tests/test_three_state.py (a current at or above half at the end of the window fails, in both
       senses); tests/test_three_state_decks.py (a window that ends 2 ps after TE_B's threshold fails
       its point)
   * - R38
     - The half-level disable delay crosses zero inside the grid. At ss_n40C_1v20 it is 73.9 ps at a
       5 ps input, 26.9 ps at 100 ps, -221.1 ps at 428.86 ps and -988.3 ps at 1.5 ns, and at 5 ps
       the level is crossed three times (-4.0, -1.9 and 73.9 ps) because TE_B's kick reaches 4.6
       times the held current. A quarter-swing check within 25% with no floor fails on solver noise
       near the zero crossing.
     - medium
     - The three-state disable study's bound is 25% of the second simulation or 2 ps, whichever is
       larger, applied to the swapped pair as well, and its point stays at the index value where the
       two edges lie furthest apart. Edges no more than that bound apart cannot show a swap and fail
       the study.
     - tests/test_disable_study.py (the floor just within and just past in both directions, at and
       near a zero second delay; edges apart by no more than the floor); the three-state disable study
       at three corners in CI
   * - R39
     - A review's chains show OpenSTA 3.1.0 giving mux2i_1 S and fa_2 A, B, CIN to SUM their other
       sense's slew; a sense with one side state has no when to drop.
     - medium
     - Named in the path study's row.
     - release:study/path_spice
   * - R40
     - The other-output load study found fa_2 SUM's cell_rise, every output at the point's load, up
       to 9.48% above a run with COUT at max_capacitance, and SUM's transition peaking between COUT's
       ends.
     - high
     - R27
     - that study
