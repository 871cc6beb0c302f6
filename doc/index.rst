sourceslew reference manual
===========================

sourceslew characterises sky130_fd_sc_hd cells in ngspice at supplies the kit does not ship and
writes NLDM Liberty from its own runs. The kit's plain SPICE netlists and its combined device models
(libs.tech/combined/sky130.lib.spice, one section per process) are simulated, which are the netlists
and models that ``signoff`` simulates again to judge the result.

.. toctree::

   design_review

Corners and cells
-----------------

The corners are fixed in signoff/sourceslew.limits.toml. config/library.toml names the corners and
cells that are built, and declares each cell's function. Every command reads both from the
repository it runs in, the current folder or the nearest folder above it that holds
config/library.toml, and refuses a missing setting, a count of zero, a [kit] that does not name
pdk, library and models, and a [[cell]] entry without a name, inputs or outputs, with one line that
names the file. A cell with a three-state output declares the condition under which it is released
(``three_state = { Z = "TE_B" }``). The condition must name inputs only, and none that the output's
function names.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - state
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
     - built
   * - ss_n40C_1v28
     - ss
     - 1.28
     - -40
     - built
   * - ss_n40C_1v20
     - ss
     - 1.20
     - -40
     - built

Every built library holds the cells below, every arc of each.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - arcs
   * - inv_1
     - Y = !A
     - A to Y, negative_unate
   * - a21oi_1
     - Y = !((A1&A2)|B1)
     - A1, A2 and B1 to Y, negative_unate
   * - nand2_1
     - Y = !(A&B)
     - A and B to Y, negative_unate
   * - nor3_4
     - Y = !(A|B|C)
     - A, B and C to Y, negative_unate
   * - clkbuf_8
     - X = A
     - A to X, positive_unate
   * - mux2i_1
     - Y = !((A0&!S)|(A1&S))
     - A0 and A1 to Y, negative_unate; S to Y, positive_unate and negative_unate
   * - fa_2
     - COUT = (A&B)|(A&CIN)|(B&CIN), SUM = A^B^CIN
     - A, B and CIN to COUT, positive_unate; A, B and CIN to SUM, positive_unate and negative_unate
   * - ebufn_2
     - Z = A, released while TE_B is high
     - A to Z, positive_unate (TE_B low); TE_B to Z, three_state_enable (negative_unate) and
       three_state_disable (positive_unate)

Kit inputs
----------

The kit is found under $PDK_ROOT (kit sky130A, library sky130_fd_sc_hd). A missing PDK_ROOT, kit,
library folder, netlist, LEF, model file or cell stops the run with the path that is missing.

.. list-table::
   :header-rows: 1

   * - input
     - use
   * - libs.ref/sky130_fd_sc_hd/spice
     - the cell's ``.subckt`` alone is copied into each run folder
   * - libs.ref/sky130_fd_sc_hd/lef
     - area, as width times height of the SIZE statement
   * - libs.ref/sky130_fd_sc_hd/lib
     - the eight threshold attributes and slew_derate_from_library, from the header of the shipped
       corner of the same process nearest in temperature, then in supply (ss_n40C_1v28 for
       ss_n40C_1v20). The header is read up to the first cell group and nothing else is taken.
   * - libs.tech/combined/sky130.lib.spice
     - device models, section tt or ss
   * - libs.tech/ngspice/spinit
     - the kit's ngspice settings (``ngbehavior=hsa``, ``ng_nomodcheck``), copied line for line into
       every run folder's .spiceinit at run time

DC function check
-----------------

Before any timing run, every input vector of every cell is applied at DC (``op``), and each output
must settle within 10% of the swing of the rail that the declared function gives. A mismatch stops
the run with the vectors that disagree.

A three-state output floats where it is released, so it is judged there in a second circuit that
holds it at half the swing by a source (see Three-state arcs). Where the output is driven, the
current through the source's probe must flow into the cell for a low level and out of it for a high
one. Where it is released, the current must stay within 1% of the least current of the driven
vectors.

Decks and runs
--------------

sourceslew/decks holds one deck template per cell. Each input pin is driven by a PWL source,
followed by a 0 V source in series with the pin that serves as a current probe, and each output
has its load capacitor, named CL and the pin (CLY; CLCOUT and CLSUM in fa_2). NLDM has no axis for
the load of an output that a table does not measure, and it matters where that output switches too:
fa_2's SUM switches sooner the more load COUT carries, and its transition is largest where COUT's
edge overlaps its own, between the ends of COUT's range (R27 of the design review). A timing point of
a series in which another output switches therefore runs five times ([grid] other_load_runs): the
measured output carries the point's load, and every other output carries, run by run, the loads
from the least load of the grid (0.5 fF) to its own largest external load from the pre-run (its
max_capacitance) in equal ratios, ends included. The table holds the centre of the least and the
largest of the runs, 2ab/(a+b) of the delays and likewise of the transitions, which lies the same
share from both and less from every run between. A point of a series in which no other output
switches runs once, the other outputs at 0.5 fF. In the run of reports/characterise.txt (commit
ec3973e) the least and the largest run of a SUM point lie up to 7.58% apart at tt_025C_1v80, 8.45%
at ss_n40C_1v28 and 8.79% at ss_n40C_1v20 (CIN to SUM cell_rise, 3574.1 against 3918.4 ps at 5 ps
and 0.5 fF), so those tables lie within 3.94%, 4.41% and 4.60% of every run at the points
characterised; a COUT point's runs lie at most 0.34% apart. The other-output load study measures the
tables at points and loads that no characterisation saw (see Other-output load). The pre-run and
the capacitance points load every output with the point's load, as signoff's arcs check does.
fanout.sp holds inv_1 driving its fanout for the pre-run.
ebufn_2 has two templates. ebufn_2.sp loads Z with CLZ and sets Z's initial level with
``.ic v(z)={zstart}``. ebufn_2_held.sp drives Z from a PWL source through its probe, as an input is
driven, and has no load capacitor. The held circuit is a second circuit with sessions of its own.

A template filled with the corner, the model section and the cell's subckt is a circuit. Its control
block only sets ``noaskquit`` and prints ``@circuit loaded``. The circuit is loaded once by an ngspice
process in pipe mode (``ngspice -p``), a session, which then takes the scripts of every stage of the
corner: the DC check, the pre-run and each refinement pass. A session belongs to one circuit and one
slot and has its own run folder, build/run/CORNER/CELL/wSLOT. Each script is written to that folder
and sourced (``source scriptN.sp``), and ``echo @sourced N`` follows it on stdin, so the end of the
script is seen whatever the script printed or failed on. The session ends with ``quit`` when the
corner ends.

.. list-table::
   :header-rows: 1

   * - script line
     - purpose
   * - ``*ng_script``
     - marks a control script, which ``source`` runs in the loaded circuit
   * - ``option reltol=0.001``, ``reset``
     - the options and the circuit set up afresh, so that the script inherits nothing from the
       script before
   * - ``setplot const``, ``let`` of the working vectors
     - vectors of the loops made in the const plot, where every analysis leaves them
   * - ``echo @deck begin`` ... ``echo @deck end``
     - the units of the script, each point between ``@point N begin`` and ``@point N end``

A script holds units, and the unit is what is stored. A timing, capacitance or DC point is one unit
written out in full: ``alter`` of the PWL of every input with its numbers, ``alter`` of every
output's load, the analysis, its measures, ``rusage trantime`` and ``destroy all``. The fanout's
settling loop and each series' bisection are one unit each, because their points depend on each
other. ``alter`` changes a source in place, so the models stay loaded, and every transient starts
from its own operating point. A point therefore gives the same result after other points and
scripts as in a script of its own (tests/test_runner.py compares four points to 1e-9 in one
process).

The points of a stage are split among a cell's sessions by count. A stage uses the sessions of the
cell that are running and opens another only for every 80 points of a21oi_1 (six devices), fewer for
a cell of more devices in proportion (fa_2, 32 devices: 15), up to the workers. A model load costs
8 to 10 s of CPU time (the table below), as long as some 80 points of a21oi_1 at tt_025C_1v80. Sessions start
in order of their points times the devices of the netlist, costliest first. Each ngspice process runs
with OMP_NUM_THREADS=1. The run folder's .spiceinit holds the lines of the kit's
libs.tech/ngspice/spinit, read when the run starts, followed by ``set num_threads=1``. The kit's
models are written for ``ngbehavior=hsa``. Without it, a21oi_1's rising tables at ss_n40C_1v20 come
out about 1.2% fast (max_transition there was 7242.8 ps in the libraries made without the kit's
settings and is 7330 ps with them). A kit without the file stops the run before any simulation.

ngspice keeps the vectors of every analysis until its process ends, about 3 MB a point for
a21oi_1, so every point ends with ``destroy all``, which keeps the const plot. A script of 300
a21oi_1 points at tt_025C_1v80 (0.05 ps step, 0.2 ns window), run once each way, ended at 458 MB
without it and at 75.7 MB with it.
tests/test_runner.py checks that the size ngspice reports is the same at the tenth and the fortieth
point of a script.

An initial condition is read only at a ``reset``, and a parameter set by ``alterparam`` outlives
the ``reset`` and the script (R20). A unit of ebufn_2.sp therefore carries a head, ``alterparam
zstart=V`` and ``reset``, that precharges Z to the level its point starts from. A script writes the
head only before a unit whose head differs from the one in force, and the first unit of every script
writes its own. The head is part of the unit's key. A ``reset`` of the ebufn_2 circuit took 38 ms
(50 of them, 1.88 s, at tt_025C_1v80).

Ramps and loads were first set with ``alterparam``, which takes effect only after a ``reset``, one per
point. Both loops were run on the same points: four replays each of lib/sample (a21oi_1 at
tt_025C_1v80, 1202 timing points, one worker) at commit 628442b. Every stored delay and transition
was identical to the printed digit, and the ``reset`` cost about 9.4 ms a point (69.7 s of process
time against 58.3 s). A script now pays one ``reset``.

These ngspice behaviours shape the scripts:

* Every simulated value (index values, ramps, steps, stop times) is quantised to five significant
  digits before it is written, so the index values in the library are exactly the simulated ones.
* A vector made by ``let`` after an analysis belongs to that analysis's plot and is lost with it,
  and after ``destroy all`` the const plot is the current one again. The loops' working vectors are
  made in the const plot at the top of each script.
* Options outlive a script and take effect at the next ``reset``. After a script that set
  ``reltol=1e-4``, the next script's a21oi_1 A1 to Y delay at 5 ps and 0.5 fF (0.1 ps step, 0.2 ps
  largest step) came out 21.13924 ps instead of 21.13930 ps, until ``option reltol=0.001`` and a
  ``reset`` gave 21.13930 ps again. Every script
  therefore sets its options before its ``reset``, and those lines are part of every stored key.
* Every ``reset`` under the kit's settings prints ``option SCALE: Scale is set to 1e-06 ...`` four
  times, which the log parser admits.
* ``rusage trantime`` gives the transient time since the last ``reset``, so the transient time of a
  script is its last reading, and that of a repeat after a ``reset`` of its own is added.
* In pipe mode ngspice prints its prompt and echoes each command. After a failed ``source`` it
  echoes nothing and prints the next output after the prompt (``ngspice 1 -> @sourced 2``), so the
  sentinel is matched after any prompt. At the end of its input after such a failure it spins at
  full load, so a session is always ended with ``quit``.
* ngspice buffers its output when it goes to a pipe, so the runner starts it under
  ``stdbuf -o0 -e0``.
* ngspice sets its own OpenMP thread count (two threads in every run seen without ``num_threads``),
  which overrides OMP_NUM_THREADS. With two workers on two cores the spinning threads slowed each
  transient about a hundredfold (23 s instead of 0.1 s a point in a CI run on two cores). The
  .spiceinit therefore ends with ``set num_threads=1``.

A circuit that ngspice refuses (an unknown subckt, a subckt with too few ports) stops the run with
ngspice's first error line, the template's name and the session's load log. A process that ends
during a script fails the points of that script alone; the next script of the session starts a new
process and loads the models again (tests/test_runner.py kills one).

Five whole runs of ``make`` with an empty build/char simulated every point afresh. The first (commit
bd70036, a fresh clone, eight workers on an idle machine) took 33 min 30 s, the venv included, and
the second (commit b005962, a fresh clone, six workers while a CI run used the other two cores)
40 min 44 s; both gave the same tables of the seven cells of that time. The third (commit 375cb42,
a fresh clone, the first with ebufn_2, ``make WORKERS=5`` held to five cores while CI runs used two
others) took 50 min 47 s and gave the tables of the libraries committed before it to the last digit.
The fourth (commit 3d11386, the first whose scripts set ``chgtol`` and ``trtol``, ``make WORKERS=6``
held to six cores while a CI run used the other two and short sweeps and unit tests shared the six)
took 45 min 39 s besides the venv and again gave every table to the last digit. Reruns on its store
then simulated only what changed: ebufn_2's disable points under their new measure (commit 71b63b9,
see Three-state arcs) and the points that the refinement of every side state's own tables adds
(commit 08bf752, see Side states). The fifth (commit 1160619, a fresh clone, ``make WORKERS=8`` on
eight cores that a helper's tests shared) took 37 min 30 s with the venv and gave the tables of those
reruns to the last digit. The run recorded in reports/characterise.txt and lib/*.lib (commit
ec3973e, ``make WORKERS=7``), the first with fa_2's five runs a point, is not a whole run: it reused
the points of a run at commit 0446884 (two runs a point), stopped in ss_n40C_1v20 after 42 minutes,
whose lines it left unchanged, and took 57 minutes more. Every table of the seven cells other than
fa_2 came out as before to the last digit. A whole run from an empty build/char at commit 62ff633
(a fresh clone, ``make WORKERS=5`` while CI runs used two other cores) gave every table and pin
capacitance of tt_025C_1v80 and of ss_n40C_1v28 to the last digit, the two corners taking 39 min 18 s
and 36 min 47 s; it was stopped in ss_n40C_1v20. ngspice's process time is the CPU time of its processes.

.. list-table::
   :header-rows: 1

   * - run, corner
     - wall time (s)
     - ngspice transient time (s)
     - ngspice process time (s)
     - process over transient
     - model loads
     - CPU time a load (s)
     - largest process (MB)
   * - bd70036, tt_025C_1v80
     - 594
     - 4040
     - 4484
     - 1.11
     - 47
     - 8.4
     - 97 (fa_2)
   * - bd70036, ss_n40C_1v28
     - 636
     - 4378
     - 4771
     - 1.09
     - 47
     - 7.9
     - 106 (fa_2)
   * - bd70036, ss_n40C_1v20
     - 745
     - 4957
     - 5294
     - 1.07
     - 47
     - 9.7
     - 107 (fa_2)
   * - b005962, tt_025C_1v80
     - 849
     - 4500
     - 4879
     - 1.08
     - 39
     - 8.9
     - 96 (fa_2)
   * - b005962, ss_n40C_1v28
     - 762
     - 4015
     - 4407
     - 1.10
     - 39
     - 8.8
     - 106 (fa_2)
   * - b005962, ss_n40C_1v20
     - 803
     - 4238
     - 4596
     - 1.08
     - 39
     - 7.7
     - 107 (fa_2)
   * - 375cb42, tt_025C_1v80
     - 957
     - 4194
     - 4448
     - 1.06
     - 40
     - 8.4
     - 97 (fa_2)
   * - 375cb42, ss_n40C_1v28
     - 1029
     - 4533
     - 4784
     - 1.06
     - 40
     - 8.4
     - 105 (fa_2)
   * - 375cb42, ss_n40C_1v20
     - 1030
     - 4486
     - 4908
     - 1.09
     - 40
     - 9.2
     - 108 (fa_2)
   * - 3d11386, tt_025C_1v80
     - 854
     - 4437
     - 4640
     - 1.05
     - 46
     - 7.8
     - 96 (fa_2)
   * - 3d11386, ss_n40C_1v28
     - 932
     - 4874
     - 5044
     - 1.03
     - 46
     - 8.5
     - 105 (fa_2)
   * - 3d11386, ss_n40C_1v20
     - 954
     - 4905
     - 5195
     - 1.06
     - 46
     - 9.2
     - 107 (fa_2)
   * - 1160619, tt_025C_1v80
     - 751
     - 5115
     - 5613
     - 1.10
     - 55
     - 9.1
     - 96 (fa_2)
   * - 1160619, ss_n40C_1v28
     - 767
     - 5269
     - 5658
     - 1.07
     - 55
     - 9.4
     - 105 (fa_2)
   * - 1160619, ss_n40C_1v20
     - 701
     - 4740
     - 4884
     - 1.03
     - 55
     - 7.9
     - 107 (fa_2)
   * - ec3973e on a store, tt_025C_1v80
     - 943
     - 5556
     - 5644
     - 1.02
     - 7
     - 7.5
     - 102 (fa_2)
   * - ec3973e on a store, ss_n40C_1v28
     - 849
     - 4937
     - 4995
     - 1.01
     - 7
     - 8.6
     - 112 (fa_2)
   * - ec3973e on a store, ss_n40C_1v20
     - 1479
     - 9522
     - 9978
     - 1.05
     - 50
     - 7.5
     - 127 (inv_1)

In the run at bd70036 the ngspice processes kept 94% of the eight cores busy. At tt_025C_1v80 fa_2's
3,460 timing points took 62% of the transient time, 0.72 s a point: their windows hold a median of 2,244 largest steps
at 0.31 ms a step, where a21oi_1's hold 1,432 at 0.06 ms, because SUM follows internal stages and
its window holds two delays of about 270 ps at an edge of about 28 ps. nor3_4 took 14%. The goal of
15 minutes on eight workers is not met on these machines and stands in signoff/pending. The run
before these changes (commit 4dccb80, seven workers) had reused most points at two corners; its
ss_n40C_1v20, simulated whole, took 1829 s with the process time 1.30 times the transient time.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - cell_rise, cell_fall
     - last output crossing of output_threshold_pct of its edge, less the input crossing of
       input_threshold_pct of its edge (negative values are written as measured)
   * - rise_transition, fall_transition
     - time between the last crossings of the slew thresholds of the output edge, divided by
       slew_derate_from_library
   * - rise_capacitance, fall_capacitance
     - charge delivered by the driving source from the start of its ramp until the output has
       settled, over the swing, at a 100 ps input transition and a 0.5 fF load; the largest over the sensitising
       side states. The window takes in the charge drawn while the output moves.
   * - capacitance
     - the larger of rise_capacitance and fall_capacitance
   * - Z capacitance (ebufn_2)
     - the same, with Z ramped by its source in the held circuit and TE_B high, so the driver is off;
       the largest over the levels of A
   * - max_capacitance
     - the largest index_2 entry of each output pin's timing groups (see Pre-run)

index_2 is the total output net capacitance, the output pin's own capacitance included, as OpenSTA
sums it and as the kit's ebufn_2 tables count it (R1). For Z the load capacitor of a point is
therefore index_2 less Z's rise_capacitance for a rising output or its fall_capacitance for a falling
one, and index_2 starts at Z's capacitance plus 0.5 fF. For every other output the capacitor equals
index_2.

The input ramp is linear from 0 to 100% of the swing, and its duration is the index value times
slew_derate_from_library over the difference of the slew thresholds (index/0.6 with the kit's
thresholds). It starts after a 20 ps hold at the start level.

A point counts only if each of its measures appears exactly once in its block of the log with a
finite value. A failed measure, a missing or repeated value, a measure of another point or an
unrecognised line fails the point, and so does an output that does not start and end within 10% of
the swing of its rails or a transition that is not positive. An unrecognised line outside the blocks,
an error before the script starts or a process that ends during the script fails every point of the
script. A failed
point is never replaced, and its arc is left out of the library. Where the output crosses its
threshold more than once, the last crossing is taken and the point is flagged in the raw results.

Transient step and convergence
------------------------------

The expected output transition of a point is its series' light-load transition, plus a load term in
proportion to the load that reaches the series' own transition at its own largest load, plus 0.1 of
the input ramp (a slow input on a light load gives an output edge far shorter than the ramp). Both
transitions of every series come from the pre-run. The largest step is 1/160 of the expected
transition. An estimate from the slowest series alone gave a21oi_1 B1 to Y rising with A1 and A2
low at ss_n40C_1v20 a 9 ps step for a 47 ps edge, and its transition moved by 0.8% at a quarter of
that step.

The step is also held to 1/40 of the edge that the series' own light-load transitions give: the one
at the fastest input and the one at the slowest input, linear in the ramp between them, plus the
load term. A cell of internal stages gives a sharp edge at a slow input, which the share of the ramp
does not see: mux2i_1 S to Y falling with A0 high and A1 low gives a 49.6 ps edge at a 3925 ps input
at ss_n40C_1v28, where the estimate's share of the 6542 ps ramp alone set a step of 4.09 ps or more,
and the transition moved 0.27% at a quarter of the step (R28 of the design review).

The window of a point is its own: the hold, the ramp, two expected delays and four expected
transitions. The expected delay comes from the series' light-load delays at the fastest and the
slowest input, linear in the ramp between them, plus the same load term. An output that follows
internal stages (fa_2 SUM) starts to move a delay after the input, which the delays hold (R23). A
window that held the larger of the two light-load delays at every point of a series would give
a21oi_1 A1 rising at 5 ps into 0.5 fF at ss_n40C_1v20 a 4.61 ns window where its own is 0.32 ns
(tests/test_deck.py works both out from the pre-run's figures). Two replays of a21oi_1 at
tt_025C_1v80 from lib/sample with eight workers, differing only in eight or four expected
transitions after the delays, gave the same delay and transition at every one of the 1202 points to
the printed digit, and the second took 32% less transient time (216.2 s against 148.1 s). Every
point's output must still start and end within 10% of the swing of its rails, so a window too short fails its point.

Every script ends with one point repeated at a quarter of its step: the point with the largest ratio
of input ramp to expected output edge (the edge above where the pre-run measured it, the estimate
elsewhere), because a step held to the edge must resolve the longest ramp there. The run stops when
the two delays or the two transitions differ by more than 0.2% of the finer one or 10 fs, whichever
is larger.

ngspice's own step control
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each transient is ``tran STEP STOP 0 LARGEST``, with the largest step at the step itself. ngspice's
step control can only shorten a step below that bound, where the truncation error of a charge passes
``trtol`` times the larger of ``reltol`` of the charge and ``chgtol``. At ngspice's own ``chgtol`` of
1e-14 C, ten times the charge of a cell's node at 1.8 V, it never does: a largest step four times the
step gave the same a21oi_1 delays to the printed digit at ``reltol`` 1e-3 and 1e-6. Every script
therefore sets ``reltol``, ``chgtol`` and ``trtol`` from [transient] in config/library.toml, which
hold ngspice's own values, so the step alone decides the result. In pipe mode an option set before a
``reset`` is taken up by it and outlives it.

``sourceslew trial --ratio R`` runs every point of the committed sample at every corner, and every
point of the group of fa_2 and of mux2i_1 with the largest delay in lib/ at the slowest corner, two
ways: the fixed step (largest step at the step, ``reltol`` 1e-3, ``chgtol`` 1e-14, ``trtol`` 7, as
the libraries were written) and step control (largest step at R times the step, with ``reltol``,
``chgtol`` and ``trtol`` of the configuration). It compares each delay and each transition within
0.2% or 10 fs, whichever is larger, and step control is adopted only if every pair agrees. Under
step control the repeated point also runs at ``repeat_reltol``.

The trial below ran on the code of commit 95363f8 on six cores, from a copy of config/library.toml
with the largest step at four times the step,
``chgtol`` 1e-19 and ``trtol`` 0.1, and with the quarter-step repeat recorded rather than stopping
its run, so that every pair was compared. Its fixed-step points at tt_025C_1v80 were stored by an
earlier run, so that row's times come from a second run of the tt_025C_1v80 cases alone, which
found the same pairs past the bound.

.. list-table::
   :header-rows: 1

   * - case
     - points
     - transient time, fixed step (s)
     - transient time, step control (s)
     - pairs past the bound
     - largest difference, share of the bound
   * - tt_025C_1v80, sample
     - 1712
     - 228.2
     - 89.6
     - 14 of 3424
     - 51.4 (disable)
   * - ss_n40C_1v28, sample
     - 1522
     - 277.2
     - 76.9
     - 18 of 3044
     - 324.7 (disable)
   * - ss_n40C_1v20, sample
     - 1660
     - 268.5
     - 86.3
     - 23 of 3320
     - 1038 (disable)
   * - ss_n40C_1v20, fa_2 A to SUM negative_unate
     - 144
     - 205.8
     - 72.3
     - 0 of 288
     - 0.65
   * - ss_n40C_1v20, mux2i_1 S to Y negative_unate
     - 144
     - 33.7
     - 12.2
     - 4 of 288
     - 1.35

Step control cut the transient time 2.5 to 3.6 times, but 59 of 7,344 pairs missed. 14 are disable
delays of ebufn_2, whose held current crosses a tenth of its level on a tail that the longer steps
pass over (1 to Z at 428.87 ps at ss_n40C_1v20, 107.7 ps fixed against 331.2 ps). Of the other 45,
most are transitions that come out 0.2% to 0.35% long on cells of two stages (ebufn_2 TE_B to Z
falling, clkbuf_8 A to X rising) at inputs of 0.2 to 3 ns, and the largest is a21oi_1 B1 to Y rising
at 773.56 ps and 0.5 fF at tt_025C_1v80, a delay of 4.2112 ps fixed against 4.2543 ps. A
``trtol`` of 0.25, 0.5 or 1 with ``reltol`` 1e-3 or 1e-4 missed at as many pairs or more in the same
trial at tt_025C_1v80. Step control is not adopted, and ``largest_step_ratio`` stays 1. An earlier
trial at twice the step, when every script left ``chgtol`` at 1e-14, compared a coarser fixed step
rather than step control and missed at 50 of 7,264 pairs.

Side states
-----------

For each input and output, the Boolean difference of the output function gives every assignment of
the other inputs in which the input changes the output, and its sense. The assignments of one sense
make one timing group. Where an input switches the output in both senses (mux2i_1 S, fa_2 A, B and
CIN to SUM), each sense has its group, from the states of that sense only, and both are written with
the same related_pin. A sense with no state gets no group.

The default group of a pin pair and sense carries no ``when``. Each of its tables holds, point by
point, its own largest value over the states: cell_rise and cell_fall the largest delay,
rise_transition and fall_transition the largest transition, which need not come from the state of
the largest delay (R26 of the design review: the transition of the slowest state jumps where two
states' delays cross, and no grid interpolates a jump). The state that gave each entry is kept in
build/char/CORNER/CELL/states.json, and the report gives, for every group and table, how many entries
each state supplied, every state of the group named.

A combinational group of more than one state also gets one conditional group per state, written
after its default with the same related_pin, timing_sense and timing_type. Its four tables hold that
state's own delay and transition at every point of the group's grid, taken from the same stored
points as the default, so the default equals the largest of its conditional entries at every point.
The state is named over every side input, in pin-name order, in Liberty's Boolean syntax and in
SDF's:

.. code-block:: none

   when : "A1&!A2" ;
   sdf_cond : "A1 == 1'b1 && A2 == 1'b0" ;

.. list-table::
   :header-rows: 1

   * - cell
     - groups with conditional groups
     - states each
   * - a21oi_1
     - B1 to Y
     - 3
   * - mux2i_1
     - A0 and A1 to Y
     - 2
   * - fa_2
     - every group (A, B and CIN to COUT, and to SUM in each sense)
     - 2

That makes 25 conditional groups beside 12 defaults at each corner. A group of one state gets none.
ebufn_2's enable and disable groups have two states (A low and A high), but each output edge comes
from one of them, so the default already holds each state's own tables and gets none either.

The report also gives, for every group of more than one state and each output edge, the grid point
where the fastest state lies furthest below the slowest (a21oi_1 B1 to Y, 51.6% in cell_rise at
tt_025C_1v80). A calculator that reads the default alone makes a best arrival late by that much.
tests/test_side_state_spread.py simulates that point again with a deck of its own and compares both
delays within 1%. What the delay calculator still lacks to use the conditional groups is listed in
signoff/pending (release:side_state_arcs).

``signoff help models`` gives a delay as that of the slowest side state that its ``when`` allows, so
each conditional group is judged in its own state. A default that has conditional groups is only
bracketed between its fastest and its slowest state (R19), so the project checks the default itself.
``sourceslew study states`` reads the library of every built corner and, with ``--sample-dir``, every
sample library, and takes each group's side states from the output's function in the file. make test
runs it on lib/ and on the sample that CI has just built. It fails, with the file and line of the
timing group, the cell and the group, where:

* an entry of a default table differs from the largest entry of its conditional groups at the same
  point, as written (seven significant digits);
* a group of more than one state lacks the conditional group of a state, or has two for one state;
* a ``when`` does not parse, names a pin that the cell lacks or that is not a side input of the group,
  leaves a side input out, holds in other than exactly one assignment of the side inputs, or holds in
  an assignment in which the related pin does not switch the output;
* an ``sdf_cond`` is missing, is not written as ``PIN == 1'b0`` or ``1'b1`` terms joined by ``&&``, or
  names another state than its ``when``;
* a conditional group's tables are not on the default's index values;
* a group of one state or a three-state group carries a conditional group.

tests/test_default_states.py covers each case, with a default one written digit below its largest
state, two states in both orders and three with the middle one largest. A library that cannot be
read stops the study with one line and exit status 2.

Three-state arcs
----------------

ebufn_2 is timed from A with TE_B low, and from TE_B by an enable and a disable group. The enable
group (three_state_enable, negative_unate) is measured in ebufn_2.sp as a combinational arc: A holds
the level that Z is driven to, Z is precharged to the other rail by the unit's head, TE_B falls from
high, and delay and transition are taken at the library's thresholds with the capacitor set as in
Measurements. Z rises with A high and falls with A low.

A released output with only a capacitor does not move, and a pull resistor strong enough to move it
fights the driver (R5), so the disable group (three_state_disable, positive_unate) is measured on the
driver's current. In ebufn_2_held.sp the source holds Z at half the swing, A holds the level the
driver held, and TE_B rises. The output counts as released at the hold plus the time that the
magnitude of the current in Z's probe spends above half of its value before the edge, from the hold
to the end of the window, and the delay runs from TE_B crossing its input threshold to that time.
Where the magnitude falls through half once, this is the time of the fall. The current must flow
into the cell before a 0 to Z point and out of it before a 1 to Z point, and it must lie below half
of its held value at the end of the window, so that a longer window would add nothing. A point
whose current has not fallen that far fails. cell_rise is the 0 to Z case and cell_fall the 1 to Z
case, as OpenSTA maps them. The delay does not depend on the load, so the tables are
one-dimensional in input_net_transition (template disable_N), and rise_transition and
fall_transition are written as scalar zero, as in the kit. The 1 to Z delay turns negative at slow
inputs, because the pull-up is gated by TE_B itself and stops before TE_B reaches its threshold
(-56.3 ps at 192.59 ps at tt_025C_1v80), and is written as measured.

The measure has to be continuous in the input transition (R33, R37, R38). TE_B's edge couples into Z,
so the magnitude first jumps (at ss_n40C_1v20 and a 5 ps input, to 4.6 times the held current), and
the end of the input ramp leaves a bump on the falling current. The time of a crossing of a fixed
level jumps wherever such a bump touches the level. The first measure, the last fall through a tenth,
stepped by 3.5 ps at tt_025C_1v80, 124 ps at ss_n40C_1v28 and 223 ps at ss_n40C_1v20 between index
values 0.01 ps apart, and refinement took 15 to 18 passes to narrow each step. The last fall through
half stepped by 3.2 ps at ss_n40C_1v28 (41.739 and 41.74 ps) and 6.8 ps at ss_n40C_1v20 (70.79 and
70.791 ps) in a run of make at commit b0284a8, whose libraries were not kept, where the bump at the end of a 69.6 ps ramp rose from
0.956 to 0.977 of the half level. A charge delivered after TE_B's threshold never levels off, because
the pull-up's internal node keeps discharging into Z, so a time taken from it follows the window
(R37). The time above half grows only by the time a bump spends above the level, so it moves
continuously as the bump rises through it. A sweep with the measure of commit 71b63b9 over 160 input
transitions a corner, each point on its series' light-load step and window (geometric from 5 ps to
max_transition, every 0.5 ps from 30 to 74.5 ps, and the pairs 0.01 ps apart at which either
earlier measure stepped), moved the delay by at most 0.011 ps across each pair, and by at most
0.48 ps from the mean of its neighbours 0.5 ps apart (ss_n40C_1v28, 1 to Z near 40.5 ps).
tests/test_three_state.py runs the measure lines in ngspice on a current of known crossings, a bump
above half included, and compares the release time with the hand calculation.

A one-dimensional table is refined as a two-dimensional one along index_1 alone: the midpoint of
every interval is simulated, and an interval whose midpoint linear interpolation misses by more than
2% or 0.8 ps is split. The run of reports/characterise.txt (make at commit 71b63b9) gives these
disable tables, with no step between adjacent index values.

.. list-table::
   :header-rows: 1

   * - corner
     - disable points
     - passes
     - 0 to Z at 5 ps
     - 1 to Z at 5 ps
     - 1 to Z at max_transition
   * - tt_025C_1v80
     - 10
     - 3
     - 17.8 ps
     - 12.7 ps
     - -267.2 ps
   * - ss_n40C_1v28
     - 14
     - 6
     - 26.5 ps
     - 43.5 ps
     - -2609.8 ps
   * - ss_n40C_1v20
     - 12
     - 4
     - 29.9 ps
     - 73.1 ps
     - -5139.7 ps

Pre-run
-------

max_transition of a corner is twice the output transition of inv_1 driving 16 inv_1 loads, each
output edge settled by feeding its own transition back as the input four times, starting from a
1 ns input. The larger edge is taken.

The largest load of each output pin is where the slowest of the series that switch it reaches
max_transition at an input of max_transition. Each series has its own search, 14 steps of bisection
(geometric, from 0.5 fF to 2 pF) on its output transition, and the output's largest load is the least
over its series. As the output transition grows with the load, that is the load at which a joint
bisection on the slowest transition over the series would stop. The series are split among the
cell's sessions by count (fa_2 has 36, each a run of 16 points). Each bisection runs as a control
loop, one unit of its script, and its steps are replayed from the printed values, which must agree.
The window of a step is four times max_transition after the ramp, stretched by the ratio of its load to the larger
of 10 fF and the bracket's bottom once a step has passed there, so that a weak cell's edge at a heavy
load still ends inside it. The time step is 1/160 of the input ramp plus max_transition at every load.
A step taken from the stretched window put clkbuf_8's edge at 556.5 fF 4.8% slow at tt_025C_1v80
(R22 of the design review).
The script of a series also measures its light-load transition and delay (0.5 fF) at a 5 ps input and
at an input of max_transition, and the first script of each cell the pin capacitances. fa_2's COUT and
SUM each get their own largest load, which
is that output's max_capacitance and the top of index_2 of its timing groups. The bisections of Z
load its capacitor, so for Z the top of index_2 and max_capacitance are the largest external load plus
Z's capacitance. The pre-run also measures Z's capacitance in the held circuit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_n40C_1v28
     - ss_n40C_1v20
   * - max_transition (ps)
     - 773.56
     - 3925.1
     - 7330
   * - inv_1 largest load (fF)
     - 72.537
     - 58.259
     - 56.918
   * - a21oi_1 largest load (fF)
     - 35.045
     - 23.817
     - 22.721
   * - nand2_1 largest load (fF)
     - 71.588
     - 57.555
     - 56.259
   * - nor3_4 largest load (fF)
     - 91.789
     - 58.643
     - 55.551
   * - clkbuf_8 largest load (fF)
     - 583.62
     - 464.96
     - 454.49
   * - mux2i_1 largest load (fF)
     - 34.187
     - 23.529
     - 22.436
   * - fa_2 COUT largest load (fF)
     - 144.91
     - 115.62
     - 113.13
   * - fa_2 SUM largest load (fF)
     - 144.91
     - 115.45
     - 112.96
   * - ebufn_2 Z largest external load (fF)
     - 69.482
     - 47.363
     - 45.46
   * - ebufn_2 Z capacitance, rise and fall (fF)
     - 3.1753, 2.9715
     - 2.3439, 2.4277
     - 2.2275, 2.3766

These figures are those of the run recorded in reports/characterise.txt.

Grid and refinement
-------------------

index_1 runs geometrically from 5 ps to max_transition and index_2 from 0.5 fF to the cell's
largest load, six points each. Every grid cell's centre is simulated, and where bilinear
interpolation of its four corners misses the centre by more than 2% or 0.8 ps, whichever is larger,
in any of the four tables of the default or of a conditional group (see Side states), the four
midpoints on the cell's edges are simulated. Every axis whose
midpoints miss the same bound is split at its midpoint, because a split of the other axis alone
leaves that error in each new cell. Where neither does, the axis whose midpoints miss more is split.
The pass repeats. Splits are taken worst miss first until a cap is reached. An arc that still misses
at a cap is left out of the library with its worst centre error, and so is its cell, whole. Both are
listed in signoff/pending. A conditional table that misses is named by its table and its ``when``
(cell_rise when !A1&!A2). All tables of a timing group and of its conditional groups share their
index values, and each table writes its own. The report gives each group's count of side states, its
largest centre error over the default's tables, and for each conditional group the largest centre
error over that state's tables.

A rerun over a store of points from before the conditional tables were checked reuses every stored
point and simulates only the splits that the states' tables add. ``make WORKERS=6`` at commit
08bf752, over the store of the run at commit 71b63b9, simulated 1004, 380 and 474 timing points at
tt_025C_1v80, ss_n40C_1v28 and ss_n40C_1v20 and reused every other, and 44 default tables over the
three corners gained index values (a21oi_1 B1 to Y at tt_025C_1v80 from 12 by 12 to 13 by 12). Every default entry at the index
values of before was the same to the last digit, and a fresh run at commit 1160619 gave the same
tables again.

The caps are cost limits by count, set from what the arcs need. In the make lib run recorded in
reports/characterise.txt no arc reached a cap. The two-dimensional tables needed at most 18 points an
axis (inv_1 index_1 at ss_n40C_1v20), 4 refinement passes after the base pass (a21oi_1 B1 to Y at
ss_n40C_1v20, reported as 5 passes) and 433 points a series (inv_1 at ss_n40C_1v20). The disable
tables of ebufn_2 needed 25 points and 17 passes after the base pass (ss_n40C_1v20, reported as 18
passes), to narrow the step of their measure (see Three-state arcs). The caps are about twice that of the two-dimensional tables and 24 passes.

.. list-table::
   :header-rows: 1

   * - cap
     - value
     - needed
   * - points an axis
     - 36
     - 18
   * - refinement passes
     - 24
     - 4 (two-dimensional), 17 (disable)
   * - simulated points a series
     - 800
     - 433

The first caps (14 points an axis, 400 points a series, four passes) stopped inv_1 short of the bound
at both corners, because the knee where the output edge stops following the load and starts
following the input runs diagonally through the grid. Four split rules were run on both cells at
both corners with the caps lifted. The rule above needed 6,912 points over all series, the worse axis
alone 6,922, and both axes wherever the two midpoint errors lie within a factor of 2 (or 4) of each
other 7,968 (or more), so splitting both axes of every cell costs points here. tests/test_refinement.py
refines an analytic surface with a diagonal knee to the bound within the caps, and with each cap one
short of what it needs the arc ends as a listed miss.

Results and resumption
----------------------

Every unit is stored in build/char/CORNER/CIRCUIT/workerSLOT.jsonl, one JSON line holding its key,
its label and the measures of each of its points. The key is a hash of the circuit, the cell's
subckt, the run folder's ngspice settings, the options that open every script and the unit's own
lines, with its point ids left out. Whatever a point depends on is in those lines (levels, ramp,
load, step, stop, measures and thresholds), so a changed step or window rule simulates the point
again and an unchanged one reuses it (tests/test_store.py). The DC vectors, the fanout's settling,
the bisections, the light points and the pin capacitance points are stored under the same rule as
the timing points, so a rerun that changed nothing simulates nothing.

The script is the unit of storage. Its units are stored in one write when its end has been read and,
for a timing script, its repeated point has agreed. A row cut short by a kill is dropped when the
store is read, and the next write removes it. Any other line that does not parse stops the run with
the file and line.

Ctrl-C, a kill (SIGTERM) or a closed terminal (SIGHUP) kills every ngspice process of the run (each
runs in a session of its own, so only sourceslew sees the terminal's interrupt), keeps every script
that had ended, and exits with status 130 and one line. The script in flight is lost. The rerun
reuses the stages and scripts that ended, and its report and store equal those of an uninterrupted
run (tests/test_interrupt.py interrupts inv_1 in its first refinement pass). Options, output
folders and files, deck templates, cells, corners, kit files and ngspice on PATH are checked before
the first simulation, and a refused run creates no folder or file. A deck that ngspice refuses, at
its load or at its first analysis, stops the run with ngspice's own message, the template's name and
the session's log.

No command writes over a file that it did not write. An output goes to a new path, to one of the
subcommand's own default paths, or over a file that the same subcommand wrote, and never over one of
the command's inputs. The writer is read from the file where its format has a comment line, and from
the record build/written.json of the repository where it has none. The match is on the subcommand and
the path, never on the whole command line, so ``make lib`` on another worker count rewrites its
report and libraries (R36).

.. list-table::
   :header-rows: 1

   * - output
     - writer named by
   * - libraries of ``characterise``
     - ``made by: sourceslew characterise`` in the first comment
   * - copy of ``rescale``
     - the ``rescaled:`` line of the first comment
   * - text reports of ``characterise``, ``trial``, ``reference``, ``calc`` and the studies
     - the first line, as "written by" (or "generated by") and the command, ``sourceslew study pincap`` and so on
   * - cases of ``study dcalc --write-cases``
     - the first line, as "generated by" and the command
   * - JSON of ``calc --json``
     - the record build/written.json

A library file is replaced only by a library of its corner, and only by a run that is asked for every
cell the file holds. A run of fewer cells is refused before simulation unless ``--out`` names another
folder, and the sample goes to the folder sample under ``--out`` unless ``--sample-out`` names one. A
cell that the run was asked for and left out, with its rows and measured errors on the report's ``left
out`` lines, leaves the file (R35). Where every cell of a file missed, the file is removed and listed on
a ``no library`` line of the report. A replay never writes the sample files that it reads, and exits
with status 1 when it leaves a cell out.

While ngspice runs, a progress line gives the corner and its number, the stage, the points
simulated and the points reused of the points planned so far in the whole run, and the elapsed time.
The counts only grow. Each stage adds its own points to the planned count as it starts, because a
refinement pass chooses its points from the pass before. A corner's report counts the same points
under "simulated points" (the DC vectors, the pre-run, the timing points and each timing script's
repeat at a quarter step, whether simulated or reused), so the planned count of a finished run is
the sum of its corners' simulated points (tests/test_interrupt.py compares the two). Once two points
of a stage have ended, the line also gives the time left in the stage at the stage's rate so far.
The rate is taken from the end of the stage's first point, because that point's time holds the model
loads of the sessions that the stage opened.

Liberty writer
--------------

One file per corner, lib/sourceslew_hd_CORNER.lib, with library name sourceslew_hd_CORNER. Its first
comment names the command, the commit and the count of simulated points. Times are in ns and
capacitances in pF. The header holds the units, the thresholds and derate of the kit, the
operating_conditions, nom_process, nom_voltage and nom_temperature, voltage_map for VPWR, VGND, VPB
and VNB, default_max_transition, and one lu_table_template a table size. No wire_load group is
written. Each cell has area, the four pg_pin groups, and pins with direction, capacitances, related
power and ground pins, function and max_capacitance, and timing groups with related_pin,
timing_sense, timing_type and the four tables. A conditional group also carries ``when`` and
``sdf_cond`` after timing_type (see Side states). Z of ebufn_2 also carries capacitance,
rise_capacitance and fall_capacitance (with the driver off) and ``three_state : "TE_B"``, and the
writer refuses a three-state pin that lacks any of the three capacitances. Its disable group holds
one-dimensional cell_rise and cell_fall and scalar-zero transitions. A cell with an arc that missed or
failed is left out whole, because OpenSTA finds no path through an input that has no arc and gives no
warning. The cell leaves the file, and the report lists it with the error of each arc that missed
(see Results and resumption).

Templates
~~~~~~~~~

A table of N1 transitions by N2 loads names the template delay_N1_N2, and a one-dimensional table
the template disable_N1. Each template carries variable_1 input_net_transition, variable_2
total_output_net_capacitance for the two-dimensional ones, and an index_1 and index_2 of N1 and N2
placeholder entries (1, 2, 3 ...), as the kit's del_1_7_7 does. Every table keeps its own index,
which overrides the template's. The writer refuses a table whose values and indices match no
template it declared.

.. list-table::
   :header-rows: 1

   * - templates written
     - ABC's read_lib (Yosys 0.69)
   * - one, delay_template, with no index
     - segmentation fault (``abc -liberty``: "ABC failed with status B")
   * - one, with an index of two entries
     - aborts
   * - one a table size, each with an index of its size
     - reads every library, and the mapping study maps its design

The reader takes a template's index only where a table has none of its own.

Sample
~~~~~~

A sample of inv_1, nand2_1, a21oi_1, clkbuf_8 and ebufn_2 at each built corner is also written to
lib/sample.
ABC maps nothing without an inverter and a two-input gate, and its &nf mapper crashes (status B) on a
library without a buffer, as it does on the kit's own tables of inv_1, nand2_1 and a21oi_1. clkbuf_8
is the buffer of the design's cells, so it is in the sample too, and ebufn_2 is the one cell with a
three-state output, its held circuit and its one-dimensional tables. CI characterises the sample again
from its committed index values, with no refinement (``--replay lib/sample``), and ``signoff``'s
rebuilt check compares the two. A replay refuses a cell that the sample files do not hold.

The sample is held by count: tests/test_sample.py sums index_1 by index_2 by the series of every
group of the committed sample files (index_1 alone for a disable table), adds the model loads of the
replay (one per circuit of the sample cells, corner and core, two circuits for ebufn_2, and one per
corner for the fanout, R30), and fails past the ngspice time that the CI budget
allows. The budget ([budget] in config/library.toml) is 60 minutes on two cores, less 41 minutes
planned for the other steps and a 10 minute margin, at the ngspice process time of a replayed point
(pre-run included) and of a model load measured by ``make sample`` in .ci/run on two cores. The
budget holds the last row below.

a21oi_1 carries the conditional groups of B1 to Y in the sample as in lib/, on the same sub-grid as
its default. A replay simulates the series of each default once and writes its conditional groups
from the same points, so they add no point to the count. The count refuses a conditional group whose
index values differ from its default's, and so does the replay. A point of a series in which another
output switches counts once a run, five times (see Decks and runs); the sample holds no such cell.

.. list-table::
   :header-rows: 1

   * - sample, commit of the .ci/run
     - timing points
     - pre-run points
     - loads
     - process time
     - a point
     - a load
     - .ci/run
   * - a21oi_1, 821473c
     - 3,344
     - 534
     - 9
     - 329.9 s
     - 0.085 s
     - 5.2 s
     - 13 min 36 s
   * - inv_1, nand2_1, a21oi_1, clkbuf_8, acfdc84
     - 6,304
     - 942
     - 27
     - 936.4 s
     - 0.114 s
     - 8.1 s
     - 20 min 35 s
   * - the same, a21oi_1 on every second index value, 1639386
     - 4,096
     - 942
     - 27
     - 566.9 s
     - 0.100 s
     - 5.8 s
     - 16 min 0 s
   * - the same and ebufn_2, b11e72d
     - 4,894
     - 1,164
     - 39
     - 1060.9 s
     - 0.153 s
     - 8.0 s
     - 28 min 28 s

A point of inv_1, nand2_1 and clkbuf_8 costs more than one of a21oi_1, because their loads and so
their windows are larger. ebufn_2 adds 798 timing points and 12 loads (its held circuit is a second
circuit), and its timing circuit pays a ``reset`` wherever a script changes the precharge level, so the
ngspice process time of the replay came to 1.44 to 1.47 times its transient time. The rest of the
growth of .ci/run from 16 to 28 minutes came with the Z load study, the fault disable_swap, the disable
study and the finer steps of the limits study, which were not timed one by one. The goal of 0.06 s a point is not met and stands in
signoff/pending.

A sample that must shrink keeps fewer cells or writes a cell on a committed sub-grid, never fewer
arcs of a cell, because a cell with an input left without arcs still maps and OpenSTA then times
nothing through that input (R31). ``sample_steps`` in config/library.toml names the cells written on a
sub-grid and the step: every step-th index value of each axis from the first, and the last, so that
max_capacitance stays on the grid. a21oi_1 held half of the points of the four-cell sample and is
written on every second value. The five-cell sample holds 4,894 timing points over the three corners
and 39 loads, 1060.9 s of ngspice time in the run of the last row against the 1,080 s that the budget
leaves. A model
load took 5.2 to 8.5 s from one run to the next on the same two cores. The
former ``sample_arcs`` option is refused by the configuration reader.

Studies
-------

The studies are product code in sourceslew/studies, run by make test. The pin capacitance and limits
studies cover every cell of the written library at every built corner. Each study prints a short
report naming its commit and library files and exits non-zero on a miss.

.. list-table::
   :header-rows: 1

   * - study
     - reference
     - bound
   * - pin capacitance (``sourceslew study pincap``)
     - the same definition by another route: current through the 0 V probe, a 400 ps input transition,
       a 2 fF load, per pin and edge, largest over the sensitising states. Z of ebufn_2 is ramped by
       its source in the held circuit with TE_B high, over the same 400 ps, and read at its probe.
     - 3%
   * - limits (``sourceslew study limits``)
     - max_capacitance: every series of the cell at max_transition and max_capacitance, whose slowest
       output transition must equal default_max_transition. default_max_transition: inv_1 into a
       lumped capacitor of 16 times its own pin capacitance, at an input of half of
       default_max_transition, whose output must come back at that half.
     - 1% and 10%
   * - three-state disable (``sourceslew study disable``)
     - the disable delay again with Z held by its source at a quarter of the swing instead of a half,
       at one written input transition per cell, on lib/ and, with ``--sample-dir``, on the sample
     - 25%, and the swapped pair must miss
   * - side states (``sourceslew study states``)
     - each default entry against the largest entry of its conditional groups at the same point, in
       the written library alone, on lib/ and, with ``--sample-dir``, on the sample (see Side states)
     - equal to the last written digit
   * - dcalc agreement (``sourceslew study dcalc``)
     - OpenSTA 3.1.0's report_dcalc on the same Liberty, netlist and SDC, every stage and edge of the
       committed cases in both passes, on each written library and on its copy in ps and fF
     - 1% or 0.5 ps, whichever is larger
   * - SDF read-back (``sourceslew study sdf``)
     - OpenSTA 3.1.0 reading the calculator's SDF with the Liberty, netlist and SDC of every dcalc
       case, two cases of two-sense pins and the mapping design, on each written library and on its
       copy in ps and fF (see SDF read-back)
     - half of the last written digit a value
   * - other-output load (``sourceslew study otherload``)
     - every timing table of a cell with more than one output at three points of its grid, each state
       run with the other outputs at 0.5 fF, at their max_capacitance and, where another output
       switches, at the four loads midway in ratio between those of characterisation (see Other-output
       load)
     - 5% or 2 ps
   * - Z load (``sourceslew study zload``, after signoff)
     - every point at which signoff's arcs check judged a delay or slew of Z, simulated with the
       capacitor at index_2 less Z's capacitance, against the table; and with the capacitor at index_2,
       against signoff's own ngspice value
     - 5% or 2 ps

A three-state output written without rise_capacitance and fall_capacitance fails both studies. Its
max_capacitance is the total net capacitance, so the limits study loads each series with it less
the written capacitance of Z for the series' output edge, as the characteriser does. The disable
series are left out of that check, because their transitions are written as scalar zero. The
figures below are those of .ci/run at commit b11e72d on the committed libraries.

.. list-table::
   :header-rows: 1

   * - corner
     - Z rise, fall (written)
     - error against the second route
     - max_capacitance (Z's own)
     - slowest transition there
   * - tt_025C_1v80
     - 3.1753 fF, 2.9715 fF
     - 0.00%, 0.30%
     - 72.657 fF (3.1753 fF)
     - 773.15 ps against 773.56 ps (TE_B enabling Z to rise)
   * - ss_n40C_1v28
     - 2.3439 fF, 2.4277 fF
     - 0.01%, 0.00%
     - 49.791 fF (2.4277 fF)
     - 3931.2 ps against 3925.1 ps (A to Z rising)
   * - ss_n40C_1v20
     - 2.2275 fF, 2.3766 fF
     - 0.01%, 0.00%
     - 47.837 fF (2.3766 fF)
     - 7353 ps against 7330 ps (A to Z rising)

The limits study runs no pre-run. Each series takes its light-load transition and delay at the
fastest and the slowest input and its transition at the largest load from the written table entries
at those points, where the pre-run measured them, so the step and window of each point follow its own
edge as in characterisation. With the light-load share of default_max_transition alone, ebufn_2 A to
Z falling at 7330 ps and 47.837 fF at ss_n40C_1v20 (a 550 ps edge) moved 0.28% at a quarter of the
step, and the quarter-step check stopped the study.

The lumped fanout gives an output 5% to 8% faster than 16 inv_1 instances (Miller charge of the real
gates), which is why its bound is 10%; a factor of 2 or the other output edge (166 ps against 387 ps
at tt_025C_1v80) is well outside it.

Three-state disable
~~~~~~~~~~~~~~~~~~~

signoff does not simulate disable arcs, so the study simulates each written three_state_disable group
again in the held circuit, with Z at a quarter of the swing and the delay taken to the last fall of
the current in Z's source through a tenth, as in characterisation. The step and window of the point come from
the light-load estimate at the library's default_max_transition. Each edge must lie within 25% of
the second simulation (cell_rise against 0 to Z, cell_fall against 1 to Z). A swap of the two
tables passes that bound wherever the edges lie close together (R15), so the bound is also applied
to the swapped pair, and the study misses when both swapped comparisons pass. The input transition
is therefore the written index value at which cell_rise and cell_fall lie furthest apart, taken
against the larger of the two, and the study misses for a cell whose edges lie no more than 25%
apart at every index value. The report gives, per corner, library and cell, the transition, both
delays of each edge, each error, the swapped errors and the ratio of 1 to Z over 0 to Z. A missing
library, a configured three-state cell missing from it, a three-state output without its disable
group, a disable group without cell_rise or cell_fall and a library with no three-state cell each
stop the study. make test runs it on lib/ and on the sample in build/lib/sample.

On the committed libraries (``sourceslew study disable --workers 2`` at commit ec12b8f) the study
chose the transitions below, where 1 to Z is negative and 0 to Z positive, so a swap misses by far.

.. list-table::
   :header-rows: 1

   * - corner
     - transition
     - 0 to Z, written and second
     - 1 to Z, written and second
     - swapped errors
   * - tt_025C_1v80
     - 773.56 ps
     - 75.953 ps, 72.799 ps (4.33%)
     - -42.798 ps, -49.925 ps (14.27%)
     - 252%, 159%
   * - ss_n40C_1v28
     - 1034.8 ps
     - 482.16 ps, 477.59 ps (0.96%)
     - -409.29 ps, -421.11 ps (2.81%)
     - 215%, 186%
   * - ss_n40C_1v20
     - 1705.6 ps
     - 822.64 ps, 818.73 ps (0.48%)
     - -709.11 ps, -734.25 ps (3.42%)
     - 212%, 187%

The fault disable_swap (tests/faults/disable_swap.patch) swaps cell_rise and cell_fall of every disable
group where sourceslew/characterise/library.py builds the library model. Its command in
signoff/sourceslew.toml replays ebufn_2 at tt_025C_1v80 from the points that make sample stored in
build/sample, into build/fault, and runs the study on the result, which must print "the tables look
swapped". The command runs ``build/venv/bin/python -m sourceslew.cli`` from the copy's root, because
the venv's entry point imports the checkout the venv was installed from and would never see the patch.
The committed lib/ is studied beside the replayed sample and passes, so the miss is the sample's.

Delay calculation agreement
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cases are written by ``sourceslew study dcalc --write-cases`` (sourceslew/studies/dcalc_cases.py)
from the written libraries into tests/cases/dcalc/CORNER, and a unit test writes them again and
compares every byte, so a change of the libraries shows until they are written again. Each corner has
one case a cell, with four instances for each timing group: the group's input transition and output
load are placed on an inner index value, between two values, in the last interval and past the end of
index_1 and of index_2, from the group's own index and counting the total net capacitance (Z's own
included for ebufn_2). Two chains run through every cell, entered at its first and at its last input,
so that slews come from real outputs, and a two-input case gives nand2_1, a21oi_1, nor3_4 and fa_2
inputs of different arrival, whose worst and best paths start at different inputs. In these cases side
inputs are tied in the first state under which every group of the timed pins keeps its sense; the
other inputs of mux2i_1 with S timed, of fa_2 and of ebufn_2 come from ports. Two cases time the side
states in which groups drop, each in a chain of its own from a port through inv_1, the cell and inv_1
to a port: a21oi_1 B1 with A1 and A2 in each of the three states of B1, with A1 alone high (R34) and
with both free, mux2i_1 with S high (through A1), S low (through A0) and S free (through S), and fa_2 A
to SUM with B and CIN low (R7), with CIN alone low and with all free. states_tied ties the side inputs
in the netlist and states_case holds them by set_case_analysis on ports of their own. In a library
with conditional groups, the instances of a conditional group in its cell's case tie the side inputs
where its ``when`` is true, and those of a default with conditional twins leave them to ports. With the
committed libraries, which hold no conditional group, each corner has 13 cases, 196 instances, 1,258
pairs of edges a pass and 177 output ports, so 15,096 stages and 4,248 endpoint arrivals over the
three corners, both passes and both units.

sourceslew/tcl/dcalc.tcl prints report_units, then for every pin pair of every instance its timing
groups in report_dcalc's order, each with whether OpenSTA disables it under the constants, the sense
that the constants leave and its cond, and report_dcalc in both passes, and last report_checks to every
output port for each edge and pass. A pin pair with a pin tied in the netlist gives no stage. The parser
reads every line: an unparsed line, a Warning or Error line of OpenSTA, a missing or repeated marker,
pin pair, edge or pass stops the study. The cond is matched to the library's group of the same
function (OpenSTA writes A1*!A2 for A1&!A2), so each conditional group's stages keep their own ``when``.
Each stage of the calculator is compared with report_dcalc for the same instance, pins, group, edges
and pass: the delay and the arc's own slew, within 1% of OpenSTA's value or 0.5 ps, whichever is
larger, and whether it carries arrivals or is dropped. Dropped groups are compared too, because their
slews still reach the next stage. A stage that only one of the two times is a miss, which is how a
wrong edge mapping shows, and so is a stage live on one side and dropped on the other. Every output
port's latest and earliest arrival of each edge is compared with report_checks within the same bound,
and an arrival that one side has and the other lacks is a miss. The library is also rewritten in ps and
fF (``sourceslew rescale``) and the study runs again with the cases' ps and fF SDC; that run is
compared with OpenSTA on its own and with the ns and pF run stage by stage. The report lists every miss
on a ``MISS`` line and ends with the cases, the stages, the endpoint arrivals, the misses, the worst
error in percent and ps with its stage, and the count of out-of-grid lookups.

``sourceslew study dcalc`` at commit bfda066 on the committed libraries (27 s) judged 39 cases, 15,096
stages and 4,248 endpoint arrivals with no miss. The worst stage was nand2_1 B to Y, B rising, max, at
tt_025C_1v80 in ns and pF, 0.0005 ps off (0.002%, OpenSTA prints six decimals of a ns), and the ps and
fF runs gave the seconds of the ns and pF runs to 0.0000 ps at every stage. 2,880 lookups left the
grid. tests/test_dcalc_cases.py writes the cell case of a21oi_1 and both states cases from the
hand-written library of conditional groups (tests/cases/calc/states/states.lib) and studies them in ns
and pF: every stage and arrival agrees, and a calculator that keeps the default beside a true ``when``
misses. The test studies that library in ns and pF alone, because ``sourceslew rescale`` rewrites a
library through the Liberty writer, and the copy holds conditional groups only where the writer writes
``when``.

Each of the calculator's faults is a patch in tests/faults, planted in a copy of the project by
signoff's faults check, whose command runs the study at tt_025C_1v80 and must print the line given.
tests/test_faults.py also plants each in a copy and requires the copy's calculator to miss OpenSTA's
committed values on the chain reference case, and the clean copy to agree. transposed_index and
time_unit_ignored miss at u1 (inv_1 A to Y). negative_unate_wrong_edge gives u1 a rising output for a
rising input, which the sense of inv_1's function drops, so nand2_1 gets no falling input and y no
arrival.

.. list-table::
   :header-rows: 1

   * - fault
     - planted in
     - the study prints
   * - transposed_index
     - sourceslew/liberty/lookup.py: the load is looked up as the transition and the transition as the
       load, the tables unchanged (inv_1's tables are 12 by 14 at tt_025C_1v80)
     - MISS ns_pf tt_025C_1v80 inv_1 a_0 A->Y fall->rise max: delay
   * - negative_unate_wrong_edge
     - sourceslew/timing/graph.py: a negative_unate arc maps a rising input to a rising output
     - MISS ns_pf tt_025C_1v80 inv_1 a_0 A->Y rise->rise max: timed by the calculator alone
   * - time_unit_ignored
     - sourceslew/liberty/reader.py: every time is read as ns
     - MISS ps_ff tt_025C_1v80 inv_1 a_0 A->Y fall->rise max: delay
   * - disable_swap
     - sourceslew/characterise/library.py: cell_rise and cell_fall of the disable groups swapped
     - the tables look swapped (three-state disable study)

Z load
~~~~~~

signoff's arcs check loads Z of ebufn_2 with index_2 as the external capacitor, which counts Z's
capacitance twice under the convention of Measurements (R2), so its Z items stand in signoff/pending
under one row whose reason starts with 'tool:'. The Z load study stands in for them until the path
SPICE study's ebufn_2 stages exist. It reads signoff's report.json, takes every delay and slew item of
a three-state output (transition, index_2, the table's value and signoff's ngspice value from the
item's text and figures), and runs the timing deck at that point twice, as the characteriser does:
with the capacitor at index_2 less Z's capacitance for the output edge, which must agree with our
table within 5% or 2 ps, and with the capacitor at index_2, which must give signoff's ngspice value
back within the same bound and so shows the cause of the misses. The table is read by the
characteriser's bilinear interpolation. A missing or garbled report, an item whose text does not
parse, a corner without an item of a three-state cell and a failed point each stop the study. The
pre-run runs first, for each point's step and window, and make signoff gives it build/sample, where
the sample's replay stored it.

Run after ``signoff run --only liberty,arcs`` at commit ec12b8f on the committed libraries, the
study judged 48 items (16 a corner, 33 of which signoff had failed). The largest difference from the
table was 0.79% (tt_025C_1v80 delay A-Z rise, between points) and 14 ps (0.28%, ss_n40C_1v20 delay
TE_B-Z fall at 5924 ps), and the deck loaded as signoff loads it came within 2.4% of signoff's value
at every item (A-Z fall at tt_025C_1v80, 37.57 ps, 5.175 fF: 116.84 ps against signoff's 116.83 ps,
where the table and the deck at 2.2035 fF give 104.1 ps).

Other-output load
~~~~~~~~~~~~~~~~~

The other-output load study judges every timing table of a written cell with more than one output
(fa_2) against runs in which the outputs that the table does not measure carry loads of their own.
Each timing group is taken at three points of its own grid: the second index value of each axis, a
grid point; the point a quarter into the first interval of each axis; and the point three quarters
into the last interval of each axis. The last two are points that no characterisation point saw,
since every point that refinement simulates lies on an index value of the written grid in at least
one axis or at the centre of a written cell. Each state of the group runs at each point with the
measured output at the point's load and every other output at 0.5 fF and at its written
max_capacitance. Where another output switches in the group's series, it also runs at the four loads
midway in ratio between the five at which characterisation runs it (0.5 fF times the ratio of the
range to the power 1/8, 3/8, 5/8 and 7/8), the loads furthest from those that the tables hold, so
fa_2's 24 such series, 3 points and 6 loads and its 12 others, 3 points and 2 loads give 504 runs a
corner. A conditional group is compared with its own state, and the default group with the largest
value over its states at the same loads, each table within 5% or 2 ps, whichever is larger, by the
characteriser's bilinear lookup. The runs take each series' step and window from the written tables, as the limits study
does, so the study runs no pre-run. A missing library, a cell output without max_capacitance, a
missing default or conditional group and a failed run each stop it.

On the libraries characterised at commit 1160619, where every output carried the point's load, the
study missed the cell_rise of every SUM negative_unate group, the default and both conditional
groups of A, B and CIN, at each corner (9 of 108 tables): with SUM at the quarter point of its first
load interval and COUT at its max_capacitance the table lay 6.61% above the run at tt_025C_1v80
(353.08 against 331.19 ps, CIN to SUM when !A&B), 9.05% at ss_n40C_1v28 and 9.48% at ss_n40C_1v20
(3932.2 against 3591.6 ps), the runs of the study at commit 1511d02. On the committed libraries,
written with the centre of the least and the largest of five runs, the study's runs at commit
ec3973e, one corner at a time, and its run in .ci/run at commit fee59f7 give every table within the
bound, each table's worst the same in both. The largest share of the bound:

.. list-table::
   :header-rows: 1

   * - corner
     - delay (table against run)
     - transition (table against run)
     - missed
   * - tt_025C_1v80
     - -3.35%, CIN to SUM negative_unate cell_rise, 341.81 against 353.66 ps at the quarter point
       (7.1762 ps, 0.76345 fF), COUT at 0.5 fF
     - -3.56% (0.92 ps, within 2 ps), CIN to SUM negative_unate rise_transition, 25.014 against
       25.938 ps at the quarter point, COUT at 17.29 fF
     - 0 of 108 tables, 1512 comparisons
   * - ss_n40C_1v28
     - -4.44%, CIN to SUM negative_unate cell_rise when A&!B, 2109.8 against 2207.8 ps at the quarter
       point (8.4912 ps, 0.7462 fF), COUT at 0.5 fF
     - +2.57%, A to SUM negative_unate rise_transition, 101.76 against 99.212 ps at the quarter point,
       COUT at 0.5 fF
     - 0 of 108
   * - ss_n40C_1v20
     - -4.61%, CIN to SUM negative_unate cell_rise when A&!B, 3754.3 against 3935.8 ps at the quarter
       point (9.122 ps, 0.74458 fF), COUT at 0.5 fF
     - +3.63%, B to SUM negative_unate rise_transition when !A&CIN, 179.8 against 173.5 ps at the
       quarter point, COUT at 0.5 fF
     - 0 of 108

Every largest error lies at the quarter point of the first cell, where SUM is light and its delay
moves most with COUT's load. The delay falls steadily as COUT's load grows, so a table at the centre
of its runs errs early against COUT at 0.5 fF and late against COUT at its max_capacitance by about
the same share. The runs took 9 min 20 s at tt_025C_1v80 and 7 min 8 s at ss_n40C_1v28 on one
worker beside a characterisation, and 2 min 36 s at ss_n40C_1v20 on four. In .ci/run at commit
fee59f7 the study took 12 min 42 s on two cores for the three corners. A library in which no cell has
more than one output is refused before any folder is made.

Mapping
~~~~~~~

``sourceslew study mapping`` synthesises the committed design tests/cases/mapping/addsel.v (an 8-bit
sum of two inputs or the xor of two inputs, chosen by a select, with the carry) and maps it with
Yosys (``synth -top addsel -flatten``, then ``abc -liberty``) onto the library of every built corner,
with ``--sample-dir`` onto every sample library, and with ``--kit-corners`` onto the kit's own Liberty
of each corner named, read from $PDK_ROOT as any other library and never copied into the project.
make test maps onto lib/, onto the sample that CI has just built in build/lib/sample and onto the
kit's sky130_fd_sc_hd__tt_025C_1v80.lib. A library passes when:

* Yosys and ABC end without an error;
* the mapped netlist holds at least one cell, and only cells of that library;
* every connected input of every mapped instance has a timing group to each output whose function
  (or three_state) depends on it (R31);
* OpenSTA reads the library and the mapped netlist, links it, reads tests/cases/mapping/addsel.sdc
  (a 10 ns virtual clock, 50 ps input transitions, 5 fF on the outputs) and reports a max and a min
  path (sourceslew/tcl/mapping.tcl), with no warning or error line;
* the delay calculator times the mapped netlist, every stage agrees with report_dcalc and every
  endpoint's arrivals with report_checks as in the dcalc agreement study, and its latest and earliest
  arrival over the endpoints agree with OpenSTA's worst and best path, each within 1% or 0.5 ps.

ABC skips three-state cells when it reads a library (Yosys 0.69 logs that it skipped
sky130_fd_sc_hd__ebufn_2), so no mapped design holds ebufn_2. Where an instance of it is found, Z
depends on A through its function and on TE_B through three_state, so both need a timing group. A
test links and times a netlist with an ebufn_2 instance (tests/cases/mapping/tristate.v) in OpenSTA
with no warning.

The report gives, per library, the instances and cells used and the worst and best path with its
arrival. In .ci/run at commit 1639386 ABC mapped the design onto inv_1, nand2_1 and a21oi_1 of every
library (128 instances on lib/ and 127 on the sample built in CI), and OpenSTA reported worst paths
from a[1] to y[7] of 1165.5 ps, 6745.0 ps and 12375.2 ps on lib/ at tt_025C_1v80, ss_n40C_1v28 and
ss_n40C_1v20. Yosys keeps the SCL that ABC makes of a Liberty file in a
cache under the temp folder and took up a stale entry for a library rewritten at the same path, so
the study's Yosys script starts with ``libcache -scl -disable``. Run as at commit d65a488 on lib/ and on
the sample built by .ci/run at commit 375cb42, the calculator agreed with report_dcalc at every one of
the 952 stages on lib/ and 948 on the sample, the worst 0.0005 ps off, and gave OpenSTA's worst and
best arrivals to the 0.1 ps that OpenSTA prints at every library (1165.5 ps and 62.6 ps on lib/ at
tt_025C_1v80).

The report also gives, for each library, the wall time of the calculator to read the library, the
netlist and the SDC, bind the cells and time every endpoint in both passes, and that of OpenSTA to
read, link and report the worst and best path (sourceslew/tcl/mapping.tcl). Run at commit bfda066 with
``--kit-corners tt_025C_1v80`` on a shared machine, ABC mapped the design onto 56 instances of 16 of the
kit's 428 cells (nor2_1, xnor2_1, xor2_1, o21ai_0, nand2_1, a21oi_1 and ten more, xor2_1 and xnor2_1
with non_unate groups). The calculator agreed with report_dcalc at its 668 stages and with
report_checks at its 36 endpoint arrivals, and gave OpenSTA's worst and best arrival of 1717.8 ps and
67.4 ps. The calculator took 5.67 s against OpenSTA's 0.60 s, most of it in reading the kit's 13 MB
Liberty, which it parses twice (once to list its cells, once for the cells used). On the written
tt_025C_1v80 library the two took 0.21 s and 0.08 s.

SDF read-back
~~~~~~~~~~~~~

``sourceslew study sdf`` writes the SDF of the calculator's run (see SDF writer) on every case of the
dcalc agreement study, on the two cases of tests/cases/sdf and on the mapping design, which Yosys and
ABC map onto the library of each corner as in the mapping study. mux2i_s times mux2i_1 with S from a
port and fa_sum times fa_2 with A from a port, each followed by inv_1, and in both the input rises at
0.5 ns and falls at 0, so that one IOPATH for both of its edges would move the late arrival (R3). The
dcalc cases hold the chains of nine stages, ebufn_2 with TE_B from a port and inv_1 after Z, the
two-input case whose worst and best paths start at different inputs, and the tied inputs. Every built
corner is run on the written library and on its copy in ps and fF, each case with its SDC in the same
units (tests/cases/sdf/addsel.ps_ff.sdc for the mapping design).

sourceslew/tcl/sdf.tcl runs one OpenSTA process for each library. It reads the library once and then,
for every case, reads the netlist, links it, reads the SDC and the SDF, and prints
``report_annotated_delay -cell -report_unannotated`` and report_checks to every output port for each
edge and pass, with three digits more than the SDF writes. Linking a case clears the constraints and
annotations of the one before, as a run of two designs in one process showed. A case passes when:

* read_sdf and everything after it print no Warning or Error line;
* report_annotated_delay counts every cell arc annotated but those from a pin tied in the netlist, and
  lists exactly those as unannotated. OpenSTA 3.1.0 keeps the arcs of a tied pin and counts them,
  while the writer gives a tied pin no IOPATH. Net arcs are not written, so only cell arcs are counted
  (R4);
* every endpoint's late and early arrival in report_checks equals the start of its path (the input
  external delay) plus the written IOPATH value of each cell arc along the path that OpenSTA reports,
  within the bound below (R4);
* the same arrival equals the calculator's within the bound below, counted over the longer of the two
  paths;
* every value parsed from the SDF equals the calculator's delay for its instance, pin pair, input edge,
  transition and pass within half of the last written digit, and every delay of the calculator is
  written (R14).

The bound of an arrival is half of the last written digit a stage for the rounding of the written
values, plus two single-precision steps of the arrival a stage and two for the start, plus the
rounding of the two printed times. OpenSTA holds times as single-precision floats in seconds, whose
step at 7.8 ns is 0.89 fs, more than half of a written digit. With half a digit a stage alone, arrivals
of one stage from about 7.5 ns up missed their written sum at ss_n40C_1v28 and ss_n40C_1v20, by up to
0.89 fs, 1.78 times that bound (fa_2 a_sum_12_3 with SUM rising at 17.87 ns at ss_n40C_1v20 in ps).

The SDF is read by the study's own parser, which takes the header in the order written, then CELL,
CELLTYPE, INSTANCE, DELAY, ABSOLUTE and IOPATH entries of two or six (min::max) triples with the
written decimals, and nothing else. A garbled SDF, an SDF of another design (its DESIGN, or a CELL of
an instance that the netlist lacks), a TIMESCALE other than the library's time_unit, an instance
without its CELL and a second CELL of one instance each stop the study, and so do an unparsed line of
OpenSTA's output and a missing or repeated marker. The report gives for each corner and unit set the
cases, instances, IOPATH entries, values, annotated arcs and endpoint arrivals, and every miss on a
``MISS`` line that names the instance, the pin pair, the input edge, the SDF transition and the pass
(u1 A->Y fall->01 max). It ends with the totals, the worst share of each bound with its place and the
wall time. tests/test_sdf_study.py reads a hand-written SDF of a two-stage chain
(tests/cases/sdf/hand), whose arrivals are added by hand, through the study's parser and OpenSTA, and
holds every refusal above.

Each of the writer's faults is a patch in tests/faults. OpenSTA reads the faulty values and sums them,
so no arrival misses its written sum, and the comparison with the calculator catches each.
tests/test_sdf_study.py plants each in a copy and runs the copy's study at tt_025C_1v80 on chain_first,
mux2i_s, fa_sum and the mapping design, and the clean copy passes. signoff's faults check runs the
study at tt_025C_1v80 on every case.

.. list-table::
   :header-rows: 1

   * - fault
     - planted in sourceslew/timing/sdf.py
     - the study prints
   * - sdf_halved
     - every written value halved
     - MISS ns_pf tt_025C_1v80 chain_first u1 A->Y fall->01 max: written
   * - sdf_min_max_swapped
     - the late delay first and the early delay last in every triple
     - MISS ns_pf tt_025C_1v80 chain_first u7 A->COUT fall->10 max: written
   * - sdf_neighbour
     - each instance given the delays of the next instance of its cell
     - MISS ns_pf tt_025C_1v80 chain_first u1 A->Y fall->01 max: written

Delay calculator
----------------

``sourceslew calc`` times a flat netlist against any Liberty and an SDC file, in Python
(sourceslew/timing):

    sourceslew calc --liberty FILE [FILE ...] --verilog FILE --sdc FILE [--top NAME] [--json FILE] [--sdf FILE] [--report FILE] [--every-path N]

Each Liberty file is read with its own time_unit and capacitive_load_unit, and a file without them is
refused. A cell is taken from the first file that holds it, as OpenSTA's link does. SDC numbers are in
the units of the first file, as in OpenSTA, and the report says which. Inside the calculator every time
is in seconds and every capacitance in farads. ``sourceslew rescale`` rewrites a written library in ps
and fF, every figure converted exactly, and names the copy after its source and units
(sourceslew_hd_tt_025C_1v80_ps_ff), so that a library and its copy can be read and timed side by side.
It refuses an output under lib/ and its own input.

.. list-table::
   :header-rows: 1

   * - input
     - read
     - refused with its file and line
   * - Verilog
     - one flat module as Yosys and OpenROAD write it: ports, wires, vectors and bit selects, escaped
       names, named connections, 1'b0 and 1'b1 (Yosys's 1'h0 too), ``assign`` between nets, vectors and
       concatenations
     - hierarchy, behavioural code, ``reg``, positional connections, a pin connected twice, a net driven
       by two assigns, a width mismatch, an undeclared net, several modules without ``--top``
   * - SDC
     - create_clock, set_input_delay and set_output_delay (``-clock``, ``-clock_fall``, ``-rise``,
       ``-fall``, ``-min``, ``-max``, ``-add_delay`` on one clock edge), set_input_transition, set_load
       (``-pin_load``, ``-wire_load``, ``-rise``, ``-fall``, ``-min``, ``-max``), set_case_analysis (0 or 1
       on ports and pins), get_ports, get_nets and get_pins with names and glob patterns
     - any other command or option, a Tcl variable, a missing or garbled value, an object that matches
       nothing, ``-add_delay`` with a second clock edge on one port, a case value other than 0 or 1

The readers follow OpenSTA 3.1.0 where its behaviour was read from its own reports
(tests/cases/calc/sdc/corners.tcl): an edge or pass option narrows a command to those keys and keeps
the others from an earlier command, the input arrival includes the clock's edge time, ``-pin_load``
and ``-wire_load`` of a port both count, and with both in one command only the pin load is set.

Every timing group of a pin pair is an arc of its own in both passes, the default group and the
conditional groups (``when``) alike. With no constant at an instance, the late pass therefore takes
the default's delay where it is the largest, and the early pass the fastest side state's. A ``when``
is read with the function parser, and one that does not parse or names a pin the cell lacks is refused
with the library, the line of its timing group, the cell and the group. A timing type other than
combinational, three_state_enable and three_state_disable is refused with its library, cell and
group, because sequential arcs come later.

Constants come from 1'b0 and 1'b1 in the netlist, directly or through ``assign``, and from
set_case_analysis. A case on an input port holds its whole net, a case on an output pin holds that
pin and its net, and a case on an input pin holds that pin alone, so the other pins of its net still
switch. A case on a pin that the netlist ties is refused. The constants propagate through every cell
whose inputs fix the value of its function, as OpenSTA evaluates it (a mux2i_1 with A0 and A1 both
high holds Y low whatever S does). A constant pin starts no path and carries no arrival. Under the
constants of an instance the calculator drops what OpenSTA 3.1.0 drops from its search:

.. list-table::
   :header-rows: 1

   * - at the instance
     - dropped
   * - a pin of the pair is constant
     - the group
   * - the group's ``when`` is false
     - the group
   * - the group has no ``when``, and the ``when`` of another group of the same pin pair is true
     - the group
   * - the output's function allows only one sense of the related pin (fa_2 A to SUM with B and CIN
       low), or none (a21oi_1 A2 with A1 low)
     - the transitions of the other sense (R7), or every transition
   * - the output's three_state holds it disabled (ebufn_2 with TE_B high)
     - the combinational groups into it, and the run is refused, because OpenSTA then starts an
       unclocked path at the output

A default group is therefore kept where the constants make some ``when`` false and none true, so that
a21oi_1 with A1 alone held high is timed early by its state A1&!A2 and late by its default (R34).
Three-state groups are not filtered by sense, because OpenSTA leaves their sense unknown. Slews do not
follow these drops. OpenSTA gives each pin the largest slew late and the smallest early over every
group into it, dropped or not, from the slews of the pins behind it whatever their constants, and so
does the calculator. Only a pin tied in the netlist gives its groups no slew, while a pin held by
set_case_analysis keeps the slew of its net. The same side state set by a tie and by a case can
therefore give an output another slew, and with it another delay in the next stage. These rules were
read from report_dcalc, report_checks and the pins' slews in OpenSTA 3.1.0 on hand-written cells (the
four-group cell of the design review, R34, a mux and a full adder's sum with groups of both senses) and
on the kit's xor2_1, xnor2_1 and mux2_1 with tied inputs, and the dcalc agreement study holds them at
every corner. A constant that cuts every path from a pin makes OpenSTA report that pin as an
unconstrained endpoint (u1/Y, internal pin), where the calculator reports output ports only.

The load of a driver for an output edge is the sum over every pin on the net, the driver's own
included, of rise_capacitance for a rising net and fall_capacitance for a falling one (capacitance
where those are absent), plus set_load on the net and on its ports, for each pass. Each table is read
by the interpolation that refinement uses (sourceslew/liberty/lookup.py): bilinear inside the grid and
linear from the outermost interval outside it. Every lookup past an end of an index is recorded with
the instance, the arc, its timing type, the table, the variable, the value, the index's end, the
distance and the distance over the last interval at that end. The timing type keeps apart the enable
and disable lookups of TE_B to Z, which are otherwise alike.

Pins are levelised, and a combinational loop is refused with its pins and the lines of its instances.
Where a design holds several loops, the one named runs through the first instance, by line, that lies
on a loop. Pins after a loop are not levelised either, and they are passed over in that choice.
The late pass keeps at every pin and edge the largest arrival with its predecessor and, apart from it,
the largest slew over the incoming arcs, and the early pass the smallest of each, which is how OpenSTA
merges slews: the next stage reads the pin's kept slew, whichever arc gave the arrival. Input ports
start at their input delay and transition. The arcs map edges as OpenSTA 3.1.0 does, read from
report_dcalc on tests/cases/calc/ebufn_inv.tcl:

.. list-table::
   :header-rows: 1

   * - group
     - input edge
     - output edges and tables
   * - combinational positive_unate, negative_unate, non_unate
     - both
     - the same edge, the other edge, both
   * - ebufn_2 TE_B three_state_enable (negative_unate)
     - fall
     - Z rise from cell_rise and rise_transition, Z fall from cell_fall and fall_transition, each at
       that edge's load
   * - ebufn_2 TE_B three_state_disable (positive_unate)
     - rise
     - Z rise (0 to Z) from cell_rise and Z fall (1 to Z) from cell_fall, looked up on the input slew
       alone, with a slew of zero

Disable arrivals go on to the next stage, and their zero slew merges with the others, so the early slew
at Z is zero where TE_B can release it (R6). The report marks every stage and path that passed through
a disable arc.

Where an output port has set_output_delay against a clock, each of its paths closes as report_checks
closes it, with the capture edge, the output delay, the data required time and the slack (MET or
VIOLATED). On one clock a late (setup) check is captured at the first capture edge after the launch
edge, and an early (hold) check at the last capture edge at or before it. A launch and a capture on
the rising edge therefore give the period less the output delay late and zero less it early, so a
2 ns output delay on a 10 ns clock requires 8 ns and -2 ns. The slack is the required time less the
arrival late, and the arrival less the required time early. A required time is given only where it
is the one report_checks prints for the calculator's path. Otherwise the path states the reason:

.. list-table::
   :header-rows: 1

   * - at the endpoint's edge and pass
     - reported
   * - no set_output_delay
     - the path is unconstrained, as report_checks -unconstrained marks it
   * - an input edge without set_input_delay reaches it
     - no required time, because OpenSTA starts no clocked path there and may report another path
   * - a start launched by another clock
     - no required time, because checks between clocks are not timed
   * - launches on both clock edges that are captured a period apart
     - no required time, because the latest arrival need not have the least slack
   * - an early check whose capture edge comes later in the period than the launch edge
     - no required time, because report_checks moves the launch a period on and prints both shifted
   * - a clock with a period of zero or a waveform edge outside its first period
     - no required time

The report's first line names the command that wrote it. It then names the inputs without
set_input_transition, which start at a slew of zero,
the inputs without set_input_delay, which start at an arrival of zero, the endpoints without
set_output_delay and the endpoints whose required time is not given, each with its reason. A port
that lacks only some edges or passes is followed by them (c (fall), y4 (min)). An SDC with no
constraint at all is timed from zero, and these lines name every input and every endpoint. The
libraries read and their units, the netlist and the SDC follow. For every output port and edge the
report gives the late and the early path as report_checks -fields {slew cap input_pins} lays them
out, with a column for the out-of-grid lookups of each stage and a mark for disable stages, then every
out-of-grid lookup and a summary that counts them by variable and distance (within one last interval,
two, five, or further). ``--json`` writes the same content with every time in seconds and every
capacitance in farads, which its units field states (s and F), while sdc_units gives the units of the
SDC numbers. Each stage carries its pin's kept slew and its arc's own. A stage timed by a conditional
group names its ``when`` after the cell in the report (u2/Y (sky130_fd_sc_hd__a21oi_1) when !A1&!A2)
and in the JSON (when, null for a group without one), so the early and the late path through one pin
pair can name different groups. ``--every-path N`` lists every
path from an input port to an output port through every arc and edge with late values, and stops with
an error naming N when there are more.

The calculator is compared with OpenSTA 3.1.0 on nine committed cases (tests/cases/calc/opensta).
Seven run on the tt_025C_1v80 and ss_n40C_1v20 libraries and the tt library rewritten in ps and fF: a
chain of inv_1, nand2_1, a21oi_1 and clkbuf_8, a two-input case and its copy with the arrivals
swapped, a net with two receivers and port loads, ebufn_2 with TE_B from a port, mux2i_1 S, and
five outputs with output delays against both edges of a clock whose fall is at 4 ns of 10 ns. Two run
on tests/cases/calc/states/states.lib, the typical library's inv_1, a21oi_1, mux2i_1 and fa_2 with a
conditional group for each side state whose tables are the default's times a factor (0.4, 0.8 and
0.9 for a21oi_1 B1 in !A1&!A2, !A1&A2 and A1&!A2). In states the best path to y rising runs through
a21oi_1 B1 in its fastest state and the worst through its default, and in states_a1 set_case_analysis
holds A1 high, so the best paths take A1&!A2 and the default stays live. That makes 23 pairs. The loads
and input transitions put lookups inside the grid, on index values, in the last interval and past the
ends. make_expected.py in that folder runs report_checks and report_dcalc and writes the JSON that
tests/test_calc_opensta.py compares with, within half of OpenSTA's last printed digit plus 1e-6 of the
value for its single-precision arithmetic. Every endpoint's late and early arrival, required time and
slack and every stage's delay, slews, load and ``when`` agree at all 23, the unconstrained paths are
the same, and the ps and fF copy gives the seconds of its original. By hand, at y rising in states,
B1 of a21oi_1 rises at 28.268 ps into 5.056417 fF, and the default's cell_fall interpolated between
0.013705 and 0.037565 ns and 0.0045697 and 0.0064027 pF gives 33.988 ps, OpenSTA's late delay, while
0.4 of it, 13.595 ps, is the early delay of !A1&!A2; each arrival is the one before plus that delay.
The dcalc agreement study (see Studies) judges every arc of every cell at every corner against
report_dcalc.

SDF writer
~~~~~~~~~~

``--sdf FILE`` writes SDF 3.0 from the same run as the report. The header holds SDFVERSION "3.0",
DESIGN with the top module, PROGRAM "sourceslew" and VERSION with the package version, DIVIDER / and
TIMESCALE in the time_unit of the first library (1ns for the written libraries, 1ps for their copies
in ps). Every instance of the netlist gets one CELL with its CELLTYPE and INSTANCE, in netlist order.
A character of a name other than a letter, a digit or an underscore is escaped (``u\[3\]``). Each pin
pair of an instance gets an IOPATH under DELAY ABSOLUTE with a (min::max) triple for each output
transition, min from the early pass and max from the late pass, each at that instance's own input
slews and loads. Nets carry no INTERCONNECT, because a lumped load has no wire delay, and a pin tied to
1'b0 or 1'b1 gets no IOPATH from it. The file follows the output rule of ``--json``: a new path or a
file that calc wrote, as build/written.json records it, and never an input, the ``--report`` file or
the ``--json`` file.

Where a pin pair has several timing groups, its IOPATH carries the least early delay and the greatest
late delay over the groups that the constants leave live, with no COND. OpenSTA 3.1.0 annotates a
plain IOPATH onto every group of the pin pair, the conditional groups included, as report_dcalc of
mux2i_1 A0 to Y showed on a hand-written SDF. Where the constants leave no group live for a
transition (a pin held by set_case_analysis), every group counts, so that OpenSTA still annotates the
arc, whose delay then carries no arrival.

Where two timing groups of opposite sense join one pin pair, one output transition follows from both
input edges (mux2i_1 S to Y, fa_2 A, B and CIN to SUM). OpenSTA applies an IOPATH without an edge to
both input edges, so such a pair gets an entry for each input edge, here from mux2i_s at
tt_025C_1v80:

.. code-block:: none

    (IOPATH (posedge S) Y (0.121304::0.121304) (0.048443::0.048443))
    (IOPATH (negedge S) Y (0.109667::0.109667) (0.089508::0.089508))

With S rising at 0.5 ns and falling at 0, OpenSTA reads these back and reports y rising at
0.610977 ns, the calculator's arrival. One merged entry with the larger delay of each transition gives
the fall of Y the delay of S falling for S rising as well, and y rises at 0.652042 ns. On fa_sum the
merged entry of A to SUM moves the late fall of y from 0.683418 ns to 0.924028 ns (R3,
tests/test_sdf_study.py).

Every IOPATH into Z of ebufn_2 has six triples in SDF's order, with () where the pin pair has no such
transition. report_dcalc on the read-back SDF shows each value under its own transition.

.. list-table::
   :header-rows: 1

   * - transition
     - A to Z
     - TE_B to Z
   * - 01
     - A rising, cell_rise
     - ()
   * - 10
     - A falling, cell_fall
     - ()
   * - 0Z
     - ()
     - TE_B rising, three_state_disable cell_rise
   * - Z1
     - ()
     - TE_B falling, three_state_enable cell_rise
   * - 1Z
     - ()
     - TE_B rising, three_state_disable cell_fall
   * - Z0
     - ()
     - TE_B falling, three_state_enable cell_fall

Each value is written in decimal with the decimals that keep it within half a femtosecond of the
calculator's delay, rounded half to even: six in ns and three in ps (five and four for 100ps and
10ps). A negative disable delay (1 to Z) is written with its sign. A table entry that the calculator
reads on an index value can end in a seventh decimal of 5 in ns, and is then written exactly half a
digit away from it.

The SDF read-back study (see Studies) ran at commit 686cd3e on the committed libraries in 25.7 s,
pinned to cores 4 and 5 with ``taskset -c 4,5`` while other runs shared the machine. Its 96 case runs
(16 cases at three corners in both unit sets) compared 27,792 written values with the calculator's
delays and 8,040 endpoint arrivals with their written sums and with the calculator, and OpenSTA
annotated 16,080 of the 25,314 cell arcs, the other 9,234 being those from tied pins. Nothing missed.
The worst written value lay exactly half a digit from the calculator's (fa_2 b_cout_4_0 B to COUT,
0.3884585 ns written as 0.388458). The worst arrival against its written sum used 0.135 of its bound
(fa_sum y rising late at ss_n40C_1v20 in ps), and the worst against the calculator 0.971 (nor3_4 a_1
at ss_n40C_1v20, one stage whose written value lies 0.495 fs from the calculator's).

Speed
~~~~~

Each Liberty file is parsed once, apart from its header, which is read again for its units. The body of
a cell that the netlist does not instantiate is passed over by counting braces outside strings and
comments, and only the instantiated cells are parsed and turned into typed cells. A skipped body that
the tokenizer would refuse (an unterminated string or comment, a character that no token holds, the end
of the file) is refused with the same message and line, a library without time_unit or
capacitive_load_unit is still refused, and so is an instance of a cell that no library holds. The file
is read whole, which costs its size in memory. The Verilog reader takes an instance in the form Yosys
writes (named connections of scalar nets and bit selects) in one match and reads everything else token
by token. The calculator makes each timing group's tables into lists once, lets arrivals share equal
launch sets, and holds off Python's cyclic garbage collector until the report is made, because its
passes over the small objects of the multiplier below took about half of the calculation. The text and
JSON reports of 34 runs (the seven reference cases on the tt, ss and kit libraries and on the tt
library in ps and fF, the ebufn_2 case, the SDC case and the four benchmark netlists) and the loop
case's refusal are the same before and after these changes.

bench/calc.py maps two designs with Yosys and ABC, using the mapping study's flags, onto
lib/sourceslew_hd_tt_025C_1v80.lib (project) and the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (kit), and
times ``sourceslew calc`` against OpenSTA running ``report_checks -path_delay min_max`` on the same
files. It stops unless the calculator's latest and earliest arrivals equal OpenSTA's to the fourth
decimal, and CI does not run it. The figures are medians of five runs after one warm-up run of each
tool. Both tools were pinned to cores 4 and 5 with ``taskset -c 4,5`` while ngspice runs used the other
cores of the machine. The calculator before these changes is the code of commit 97daef3, and after them
that of commit 3b45ca5.

.. list-table::
   :header-rows: 1

   * - design
     - library
     - cells
     - calculator before
     - calculator after
     - OpenSTA
     - after over OpenSTA, time and memory
   * - 32 by 32 multiplier
     - project
     - 12,537
     - 7.90 s, 200 MiB
     - 2.76 s, 153 MiB
     - 0.54 s, 60 MiB
     - 5.1, 2.6
   * - 32 by 32 multiplier
     - kit
     - 5,045
     - 10.33 s, 122 MiB
     - 2.20 s, 104 MiB
     - 0.92 s, 63 MiB
     - 2.4, 1.6
   * - 8-bit add and select
     - project
     - 128
     - 0.55 s, 39 MiB
     - 0.62 s, 39 MiB
     - 0.10 s, 34 MiB
     - 6.2, 1.2
   * - 8-bit add and select
     - kit
     - 56
     - 5.63 s, 40 MiB
     - 0.69 s, 61 MiB
     - 0.54 s, 50 MiB
     - 1.3, 1.2

The aim of at most three times OpenSTA's wall time is met on both designs with the kit's library, where
the read of the 13 MB file had dominated. It is not met with the project's library. On the multiplier
the calculator spends about 2.5 s of processor time, of which the late and early passes over 43,306
stages each take 1.0 s, building the timing graph 0.45 s, loading the package and numpy 0.35 s, reading
the Verilog 0.28 s, and making the report and releasing the objects 0.26 s. On the small adder both
tools finish in under a second, and loading the package is most of the calculator's time.

Sign-off and CI
---------------

signoff/sourceslew.toml includes the locked limits, adds the library of each built corner, the cells,
a [[rebuilt]] entry for the sample and seven [[fault]] entries (disable_swap, transposed_index,
negative_unate_wrong_edge, time_unit_ignored, sdf_halved, sdf_min_max_swapped and sdf_neighbour, see
Studies). Only a last line of SIGNOFF PASS is
signed off. While the Z items of ebufn_2 stand under their 'tool:' row, signoff run ends in SIGNOFF
OPEN.

.ci/run fails at once if ngspice, sta, yosys or signoff is missing, installs the venv and any Debian
package it needs, and runs ``make test``: the unit tests, the sample replay, the studies,
``signoff run signoff/sourceslew.toml``, the Z load study and ``sourceslew guard``. The guard prints
signoff/pending and fails when a row holds an accuracy check open (signoff's arcs or reference, the
one 'tool:' row of ebufn_2's Z items apart, or a test of dcalc
agreement, path SPICE, SDF read-back or the studies), when a cell or arc missing from a written
library has no row, or when a row names a part that is written after all.

signoff/pending is the one list of what is not built or not met. Rows keyed
sourceslew:CHECK:ITEM are signoff's, release:PART a part not built yet, arc:CELL/PIN/OUTPUT/KIND/CORNER
an arc left out (KIND is the sense, or the timing type of a three-state group), and miss:TEST a test
kept as an expected failure.

Error against the kit's tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make reference`` (``sourceslew reference --signoff build/signoff/sourceslew --out
reports/reference.txt``) writes the committed report reports/reference.txt from a signoff run. It
reads the run's report.json and, for each corner that signoff's reference check compared,
models/reference.CORNER.csv, which holds one row per entry of our tables (index gives the index_1 and
index_2 positions, from 0) with its value and the kit's table at the same transition and load in ps.
signoff compares only the entries inside the kit's index ranges. In the recorded run it left out the
5 ps row of every table (the kit's index_1 starts at 10 ps) and entries past the kit's largest load or
transition: the largest load of mux2i_1 and fa_2 at tt_025C_1v80, and at ss_n40C_1v28 that of nor3_4,
clkbuf_8, mux2i_1 and fa_2 and entries of some slow rows of mux2i_1 and fa_2. The CSV names a pin
pair's positive_unate and negative_unate groups alike (fa_2 A-SUM), so an entry may come twice, and
the report marks the second as of the second group; a third fails.
The error of an entry is ``|own - kit| / |kit|`` in percent.

The median per corner is signoff's own figure (kit_median_error_CORNER_KIND_pct in report.json),
with the bound and the count of entries taken from the text of its item. It is not recomputed from
the CSV, whose values are rounded. A corner that signoff did not compare is listed with the reason
given in its note. For each compared corner the report then gives one row per cell, timing type
and table kind (cell_rise, cell_fall, rise_transition, fall_transition) with the count of entries,
the median and largest error, and the arc, index and both values of the entry with the largest
error. The enable entries of ebufn_2 (TE_B-Z, three_state_enable) are therefore kept apart from its
data arc (A-Z). signoff compares no three_state_disable group with the kit's, so the CSV holds no
entry of the disable tables; an entry of one would be read with its single index and given a row of
its own. Of equal
errors, the first in the CSV is given. The first line names the command, the report.json that was
read and its version and verdict.

A missing report.json or figure, a missing CSV of a compared corner, or a CSV with another header,
no entries, a row that does not parse, a timing type other than combinational, three_state_enable and
three_state_disable, a value that is not a number or a kit value of zero stops the
command with one line naming the file and line, and exit status 2, as every refused input does.
