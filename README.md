# sourceslew

sourceslew characterises sky130_fd_sc_hd cells in ngspice at supplies the kit does not ship and writes NLDM Liberty from its own runs. Every table, capacitance and limit in lib/ comes from a simulation of the kit's own cell netlists with the kit's combined device models and the kit's ngspice settings. Only the threshold attributes and slew_derate_from_library are read from the kit's Liberty header, so that both libraries measure delays and slews the same way.

| file | cells |
|---|---|
| lib/sourceslew_hd_tt_025C_1v80.lib | inv_1, a21oi_1, nand2_1, nor3_4, clkbuf_8, mux2i_1, fa_2, ebufn_2 |
| lib/sourceslew_hd_ss_n40C_1v28.lib | inv_1, a21oi_1, nand2_1, nor3_4, clkbuf_8, mux2i_1, fa_2, ebufn_2 |
| lib/sourceslew_hd_ss_n40C_1v20.lib | inv_1, a21oi_1, nand2_1, nor3_4, clkbuf_8, mux2i_1, fa_2, ebufn_2 |
| lib/sample/sourceslew_hd_sample_CORNER.lib | inv_1, nand2_1, a21oi_1 (on every second index value), clkbuf_8, ebufn_2, the sample that CI characterises again |

Cell names are those of sky130_fd_sc_hd (sky130_fd_sc_hd__inv_1 and so on). ss_n40C_1v28 is the kit's lowest shipped corner, and signoff compares the tables there and at tt_025C_1v80 with the kit's own. The cells are simulated from the kit's netlist without layout parasitics, so signoff's bound for a plain netlist applies, a median error of at most 25%. The signoff run recorded in reports/reference.txt, that of .ci/run at commit fee59f7, gives 13.6% at tt_025C_1v80 and 24.4% at ss_n40C_1v28 over every default and conditional group, and the median and largest error of every cell and table kind. Everything of the design that is not built or not met is listed in signoff/pending.

The libraries hold timing and pin capacitance only: the delay and transition tables of every arc, the pin capacitances and max_capacitance. The three-state buffer ebufn_2 carries Z's capacitance with the driver off, and Z's index_2 is the total net capacitance, Z's own included, as OpenSTA sums it. Its disable delays (TE_B to Z, three_state_disable) are one-dimensional in the input transition and run to the time at which Z's held current counts as released, which the manual's section on three-state arcs gives. Each pin pair and sense with more than one side state (a21oi_1 B1, mux2i_1 A0 and A1, every arc of fa_2) has its default group, which holds the largest delay and transition over the states, and beside it a conditional group for each state with `when` and `sdf_cond` and that state's own tables. NLDM has no axis for the load of a cell's other output, so where fa_2's other output switches, each entry holds the centre of the least and the largest of five runs with that output at loads from 0.5 fF to its max_capacitance, and the other-output load study measures the error over that range: at most 4.61% at points and loads that characterisation did not run (the manual's section on that study). They hold no power or leakage groups. Times are in ns and capacitances in pF (`time_unit "1ns"`, `capacitive_load_unit (1, pf)`).

## Set-up

The machine needs Python 3.11 or newer with its venv module (the package is tested on 3.11 and on Debian's python3, 3.13), ngspice, OpenSTA (`sta`), Yosys and `signoff` on PATH, and the sky130A kit under $PDK_ROOT. Then:

    make          # venv under build/, characterises the configured cells at the built corners, writes lib/
    make test     # everything CI runs

`make` runs up to one busy ngspice process per core. `make WORKERS=4` sets another count. Each process keeps its cell's circuit and the kit's models loaded across every stage of a corner, which saves a model load of 8 to 10 s of CPU time a stage and session. The run recorded in reports/characterise.txt and lib/*.lib, `make WORKERS=7` at commit ec3973e, the first with fa_2's five runs a point (the manual's section on decks and runs), took 57 min on seven cores (tt_025C_1v80 943 s, ss_n40C_1v28 849 s, ss_n40C_1v20 1479 s) and reused the points of a run at commit 0446884, stopped in ss_n40C_1v20 after 42 min, whose lines it left unchanged: the runs with fa_2's other output at 0.5 fF and at its max_capacitance and every point of the other cells. Every table of the seven other cells came out as before to the last digit, and a whole run from an empty build/char (`make WORKERS=5` in a fresh clone at commit 62ff633, while CI runs used two other cores) gave every table and pin capacitance of tt_025C_1v80 and ss_n40C_1v28 to the last digit in 39 min 18 s and 36 min 47 s of those corners, and was stopped in ss_n40C_1v20. The last whole run from an empty build/char, `make WORKERS=8` in a fresh clone at commit 1160619 with one run a point, took 37 min 30 s on eight cores that other tests shared; earlier whole runs took 45 min 39 s (`make WORKERS=6` at commit 3d11386 while a CI run used two other cores), 50 min 47 s (`make WORKERS=5` at commit 375cb42), 40 min 44 s (`make WORKERS=6` at commit b005962, seven cells) and 33 min 30 s (`make WORKERS=8` at commit bd70036, seven cells, on an otherwise idle machine). `make` rewrites lib/ and reports/characterise.txt, so git shows them changed after it. `make test` replays the committed sample without refinement, runs the studies and runs `signoff run signoff/sourceslew.toml` whole.

## Sign-off

The project needs the machine's `signoff` command. It re-simulates every written library against fresh ngspice runs of the kit's netlists and judges the result. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

## Commands

After `make`, the command is build/venv/bin/sourceslew. Every command runs inside the repository, which is the current folder or the nearest folder above it that holds config/library.toml. The command reads config/library.toml and signoff/sourceslew.limits.toml of that repository, and its default folders and files (lib, build, signoff/pending and the others that `--help` lists) lie in it. It can therefore be run from any subfolder, and a command installed by `pip install .` works in any checkout. A path given on the command line is taken from the current folder, and `--config` names another library configuration than config/library.toml. `sourceslew --version` prints the package version.

No command writes over a file that it did not write. An output goes to a new path, to the command's own default, or over a file that the same subcommand wrote, which the file names on its first line (a library in its first comment, the JSON and SDF of `calc` in the record build/written.json). An output is never one of the command's inputs. A refused input is one line on standard error and exit status 2, and a refused run creates no folder or file. A check that fails, such as a study's miss or the guard, exits with status 1.

    sourceslew characterise [--corners tt_025C_1v80,ss_n40C_1v28] [--cells inv_1,nand2_1] [--workers N] [--report FILE] [--config FILE]

prints the corner, the stage, the points simulated of those planned so far and the elapsed time while ngspice runs, writes lib/sourceslew_hd_CORNER.lib and the sample lib/sample/sourceslew_hd_sample_CORNER.lib, and keeps the raw result of every point in build/char, written as each ngspice script ends. A rerun skips every point, DC vector and pre-run search already simulated with the same circuit, settings and lines, so a changed step or window rule simulates its points again. Ctrl-C stops every ngspice run and keeps the scripts finished so far, which the rerun reuses. With `--replay lib/sample` only the cells of the sample libraries are simulated, at their committed index values and with no refinement. Options, output folders, deck templates and kit files are checked before the first simulation.

Every output file is checked before the first simulation as well, and so is every cell named for a replay, which must be held by the sample files. A library file is replaced only by a run of its corner that is asked for every cell the file holds, so `--cells inv_1` is refused unless `--out` names another folder. `--out` moves the sample too, into its folder sample, unless `--sample-out` names one, and a replay never writes the sample files it reads. A cell whose arc missed or failed is left out of its library, and the report names it with the error of each arc on a `left out` line. A file whose every cell missed is removed and named on a `no library` line. An empty or repeated name in `--cells` or `--corners` is refused, and so is a cell name with a prefix other than sky130_fd_sc_hd.

    sourceslew trial [--ratio 2]   # ngspice's own step control against the fixed step, point by point (not in CI)
    sourceslew study pincap     # pin capacitances against a second simulation route
    sourceslew study limits     # max_capacitance and default_max_transition against second simulations
    sourceslew study otherload  # each timing table of fa_2 against runs with its other output at 0.5 fF, between and at its max_capacitance
    sourceslew study states     # every default group against the largest of its conditional groups, point by point
    sourceslew study mapping    # Yosys and ABC map tests/cases/mapping/addsel.v onto each library (--kit-corners: the kit's too), OpenSTA times it
    sourceslew study disable    # disable delays against a second simulation with Z held at a quarter of the swing
    sourceslew study sdf        # the calculator's SDF of every dcalc case, two cases of two-sense pins and the mapping design, read back by OpenSTA
    sourceslew study zload      # signoff's points on Z of ebufn_2 again, Z's own capacitance taken off the load (after signoff)
    sourceslew guard            # prints signoff/pending and refuses rows that hold an accuracy check open
    sourceslew reference        # error against the kit's tables from the last signoff run (make reference)
    sourceslew calc --liberty FILE [FILE ...] --verilog FILE --sdc FILE [--top NAME] [--json FILE] [--sdf FILE] [--report FILE] [--every-path N]

times a flat netlist (as Yosys or OpenROAD write it) against the libraries and the SDC, and prints for every output port and edge the latest and the earliest path, stage by stage like OpenSTA's report_checks, with every table lookup that left the grid and a summary of how far out they went. Where an output port has set_output_delay against a clock, each path also gets its required time and slack as report_checks gives them, or the reason it has none. The report's first lines name the inputs that start at a slew or an arrival of zero and the endpoints left unconstrained. SDC numbers are in the units of the first library, while the JSON is in seconds and farads. Conditional timing groups (`when`) and constants, from 1'b0 and 1'b1 in the netlist and from set_case_analysis 0 or 1 on ports and pins, are timed as OpenSTA 3.1.0 times them: both passes use every group of a pin pair, and under constants a group whose `when` is false is dropped, and the default group where some `when` is true. A stage timed by a conditional group names its `when` in the report and the JSON. A sequential arc is refused. The manual's section on the delay calculator gives its rules and its agreement with OpenSTA 3.1.0 on the committed cases.

`--sdf FILE` writes SDF 3.0 from the same run, with one CELL an instance and one IOPATH a pin pair that carries the early delay as min and the late delay as max in the first library's time unit. Where both edges of a pin reach one output transition (mux2i_1 S, fa_2 A, B and CIN to SUM), the pair gets an entry for each input edge, and every IOPATH into Z of ebufn_2 carries the six transitions. Nets carry no INTERCONNECT, and a tied pin gets no IOPATH. `sourceslew study sdf` has OpenSTA read it back on every case at every corner, in ns and pF and in ps and fF, and holds every written value to the calculator's delay within half of the last written digit (the manual's section on the SDF writer).

    sourceslew rescale --in FILE --out FILE [--time-unit 1ps] [--capacitance-unit 1ff]

rewrites a written library with its times in ps (or ns) and its capacitances in fF (or pF). Every index, table value, pin capacitance, max_capacitance and default_max_transition is converted in decimal, so the copy reads back to the same seconds and farads, and a header comment names the source file. The copy's library name is the source's with its units added (sourceslew_hd_tt_025C_1v80_ps_ff), so that a tool can read both. Any other unit is refused, and so is an output under lib/ or equal to the input. The copies serve tests of unit handling and are never committed into lib/.

The reference manual is in doc/.
