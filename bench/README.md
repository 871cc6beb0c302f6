# Calculator benchmark

calc.py times `sourceslew calc` against OpenSTA on the same mapped netlists and prints the ratio of their wall times and of their peak memories. It is a benchmark, not a test, and neither CI nor pytest runs it.

Two designs are mapped by Yosys and ABC with the mapping study's flags, each onto the project's lib/sourceslew_hd_tt_025C_1v80.lib and onto the kit's sky130_fd_sc_hd__tt_025C_1v80.lib:

| design | Verilog | ports |
|---|---|---|
| multiplier | bench/multiplier.v, `assign p = a * b` of two 32-bit inputs | a, b in, p out |
| addsel | tests/cases/mapping/addsel.v, an 8-bit add and select | a, b, c, s in, y, carry out |

The SDC puts every input at 0 ns against a virtual clock of 10 ns with a transition of 0.05 ns, and every output at an output delay of 0 ns with a load of 0.005 pF. OpenSTA runs read_liberty, read_verilog, link_design, read_sdc and `report_checks -path_delay min_max -digits 4`. The calculator runs with `--report`, so both print their paths to four decimals.

Each tool runs once as a warm-up, and that run is also the agreement check. The calculator's arrival at OpenSTA's worst and best endpoint and edge, and its latest and earliest arrival over all endpoints, must equal OpenSTA's within one unit of the fourth decimal. Otherwise the script stops with status 1 and names the arrivals, because a fast answer that is wrong is no benchmark. Then each tool runs `--runs` times (3 unless given), alternating, under GNU time (`/usr/bin/time -v`, Debian package time). The table gives the median wall time and peak resident memory of each. PYTHONDONTWRITEBYTECODE is taken out of the environment, so that the warm-up run leaves the package's compiled modules in place as an ordinary install has them, and the counted runs do not compile it again.

    build/venv/bin/python bench/calc.py --cpus 4,5 [--runs 5] [--designs multiplier addsel] [--libraries project kit]

The table's first line names the checkout's commit, the command timed and the CPU list. `--cpus` pins both tools to the same cores with taskset, which keeps the comparison fair on a busy machine. `--sourceslew` times another install of the command, for instance a copy of an earlier commit. The kit's library is taken from $PDK_ROOT unless `--kit-library` names it. Every file the script writes goes under build/bench, one folder per design and library, which it clears at the start of that case. Yosys runs with TMPDIR=/tmp, where abc keeps its temporary files, so that a long TMPDIR of the caller does not reach abc.
