import re
from pathlib import Path

import pytest

from sourceslew.liberty import units
from sourceslew.timing.design import EDGES, PASSES
from sourceslew.timing.netlist import read_verilog
from sourceslew.timing.sdc import SdcError, read_sdc

CALC = Path(__file__).resolve().parent / "cases" / "calc"
SDC = CALC / "sdc"
NS, PF = 1e-9, 1e-12
ALL = {(edge, pass_): None for edge in EDGES for pass_ in PASSES}


@pytest.fixture(scope="module")
def small():
    return read_verilog(SDC / "small.v")


def read_text(tmp_path, netlist, text):
    path = tmp_path / "test.sdc"
    path.write_text(text)
    return read_sdc(path, netlist, NS, PF), path


def every(value):
    return {key: value for key in ALL}


# Tcl forms


def test_tcl_forms(small):
    constraints = read_sdc(SDC / "syntax.sdc", small, NS, PF)
    assert constraints.clocks["clk"].period == 1e-8
    assert constraints.clocks["clk"].ports == []
    assert constraints.input_delays == {"a[1]": every(2.5e-10), "a[0]": every(2.5e-10),
                                        "b": {("rise", "max"): 5e-10, ("rise", "min"): 5e-10}}
    assert constraints.output_delays == {"y": every(-1e-10), "z": every(-1e-10)}
    assert constraints.input_transitions == {"a[0]": every(4e-11), "b": every(4e-11),
                                             "a[1]": {("fall", "max"): 6e-11, ("fall", "min"): 6e-11}}
    assert constraints.net_loads == {"n": every(1.5e-15)}
    assert constraints.port_loads == {"y": every(3e-15), "z": every(2e-15)}


@pytest.mark.parametrize("pattern, ports", [
    ("a", ["a[1]", "a[0]"]),
    ("a*", ["a[1]", "a[0]"]),
    ("{a[*]}", ["a[1]", "a[0]"]),
    ("{a[1]}", ["a[1]"]),
    ("a\\[0\\]", ["a[0]"]),
    ("{a[0:1]}", ["a[1]", "a[0]"]),
    ("?", ["a[1]", "a[0]", "b", "y", "z"]),
    ("*", ["a[1]", "a[0]", "b", "y", "z"]),
])
def test_port_patterns(tmp_path, small, pattern, ports):
    constraints, _ = read_text(tmp_path, small, f"set_input_transition 0.1 [get_ports {pattern}]\n")
    assert list(constraints.input_transitions) == ports


def test_nested_lists_of_names(tmp_path, small):
    constraints, _ = read_text(tmp_path, small, "set_load 1 {{{y z}} n}\nset_input_transition 1 [list [list b]]\n")
    assert constraints.port_loads == {"y": every(1e-12), "z": every(1e-12)}
    assert constraints.net_loads == {"n": every(1e-12)}
    assert list(constraints.input_transitions) == ["b"]


def test_escaped_names_and_bus_of_an_escaped_name(tmp_path):
    netlist = read_verilog(CALC / "openroad" / "hier_flat.v")
    constraints, _ = read_text(tmp_path, netlist, "\n".join([
        "set_load 1 [get_nets {u1\\/p\\[0\\]\\/n[1]}]",
        "set_load 2 [get_nets {u2/p[1]/n}]",
        "set_load 3 [get_nets {u1/p[0]/odd[1]}]",
        "set_input_transition 0.1 [get_ports in.x]",
    ]) + "\n")
    assert constraints.net_loads == {"u1/p[0]/n[1]": every(1e-12), "u2/p[1]/n[1]": every(2e-12),
                                     "u2/p[1]/n[0]": every(2e-12), "u1/p[0]/odd[1]": every(3e-12)}
    assert list(constraints.input_transitions) == ["in.x"]


def test_net_load_on_the_net_an_assign_names(tmp_path):
    netlist = read_verilog(CALC / "verilog" / "aliases.v")
    constraints, _ = read_text(tmp_path, netlist, "set_load 1 [get_nets {n2 rev[0]}]\n")
    assert constraints.net_loads == {"s": every(1e-12), "a[3]": every(1e-12)}
    with pytest.raises(SdcError, match="tied to 1'b0"):
        read_text(tmp_path, netlist, "set_load 1 [get_nets pair]\n")


# refusals


@pytest.mark.parametrize("line, text, what", [
    ("set_false_path -from [get_ports a]", "set_false_path", "unknown command"),
    ("set_load -foo 1 [get_ports y]", "-foo", "unknown option"),
    ("set_input_delay 1 -clock c -reference_pin u1/A [get_ports b]", "-reference_pin", "is not read"),
    ("set_input_transition 1 -clock c [get_ports b]", "-clock", "is not read"),
    ("set_load 1 [get_ports nope]", "nope", "no port matches"),
    ("set_load 1 [get_nets {n nope}]", "nope", "no net matches"),
    ("set_input_transition 1 nope", "nope", "no port matches"),
    ("set_input_delay 1 -clock c [get_pins u9/A]", "u9/A", "no instance"),
    ("set_input_delay 1 -clock c [get_pins u1/Z]", "u1/Z", "no pin matches"),
    ("set_input_delay 1 -clock c [get_pins u1/A]", "u1/A", "only on ports"),
    ("set_input_delay 1 -clock c u1/A", "u1/A", "only on ports"),
    ("set_load 1 [get_pins u2/*]", "u2/A, u2/B, u2/Y", "not pins"),
    ("set_input_delay 1 [get_ports b] -clock", "-clock", "has no value"),
    ("set_input_delay 1 [get_ports b]", "set_input_delay 1 [get_ports b]", "without -clock"),
    ("set_input_delay 1 -clock nope [get_ports b]", "nope", "no such clock"),
    ("set_load 1x [get_ports y]", "1x", "not a number"),
    ("set_load -1 [get_ports y]", "-1", "negative"),
    ("create_clock -name d -period ten", "ten", "not a number"),
    ("set period 10", "set period 10", "variables"),
    ("create_clock -name d -period $period", "$period", "variables"),
    ("set_load 1 [get_ports a[1]]", "a[1]", "write {a[1]}"),
    ("set_load 1 x[get_ports y]", "x[get_ports y]", "joined"),
    ("set_load 1 [get_ports y] z", "set_load 1 [get_ports y] z", "a value and an object list"),
    ("set_load 1 {y", "end of file", "unclosed '{'"),
    ("set_load 1 {y}z", "{y}z", "extra characters"),
    ("set_input_delay 1 -clock c -min -max [get_ports b]", "set_input_delay 1 -clock c -min -max [get_ports b]",
     "both -min and -max"),
    ("set_input_delay 1 -clock c [get_ports y]", "y", "output port"),
    ("set_output_delay 1 -clock c [get_ports b]", "b", "input port"),
    ("set_load 1 -rise [get_nets n]", "-rise", "on net n"),
    ("set_load 1 -wire_load [get_nets n]", "-wire_load", "on net n"),
    ("create_clock -name c -period 5", "c", "defined twice (first on line 1)"),
    ("create_clock -name d -period 5 -waveform {0 1 2 3}", "{0 1 2 3}", "two edges"),
    ("create_clock -name d -period 5 -waveform {3 1}", "{3 1}", "decrease"),
    ("create_clock -name d -period 5 [get_ports a]\nset_input_delay 1 -clock d [get_ports {a[0]}]", "a[0]",
     "its own clock"),
    ("set_input_delay 1 -clock c [get_ports b]\nset_input_delay 1 -clock c -clock_fall -add_delay [get_ports b]",
     "set_input_delay 1 -clock c -clock_fall -add_delay [get_ports b]", "second clock edge"),
])
def test_refused(tmp_path, small, line, text, what):
    path = tmp_path / "test.sdc"
    path.write_text(f"create_clock -name c -period 10\n{line}\n")
    with pytest.raises(SdcError) as caught:
        read_sdc(path, small, NS, PF)
    message = str(caught.value)
    assert "\n" not in message
    number = 1 + len(line.splitlines())
    assert message.startswith(f"{path}:{number}: ")
    assert message.endswith(f", found '{text}'")
    assert what in message


@pytest.mark.parametrize("line, text, what", [
    ("set_case_analysis 2 [get_ports b]", "2", "takes 0 or 1"),
    ("set_case_analysis rise [get_ports b]", "rise", "takes 0 or 1"),
    ("set_case_analysis one [get_ports b]", "one", "takes 0 or 1"),
    ("set_case_analysis 1 [get_ports nope]", "nope", "no port matches"),
    ("set_case_analysis 1 nope", "nope", "no port or pin matches"),
    ("set_case_analysis 1 [get_pins u1/Q]", "u1/Q", "no pin matches"),
    ("set_case_analysis [get_ports b]", "set_case_analysis [get_ports b]", "a value and an object list"),
    ("set_case_analysis 1", "set_case_analysis 1", "a value and an object list"),
    ("set_case_analysis 1 [get_nets n]", "n", "takes ports or pins, not nets"),
])
def test_case_analysis_refused(tmp_path, small, line, text, what):
    test_refused(tmp_path, small, line, text, what)


def test_case_analysis_on_ports_and_pins(tmp_path, small):
    constraints, _ = read_text(tmp_path, small, "set_case_analysis 0 [get_ports a]\nset_case_analysis 1 u2/B\n"
                                                "set_case_analysis 1 [get_ports {a[0]}]\n")
    assert constraints.cases == {("port", "a[1]"): 0, ("port", "a[0]"): 1, ("pin", "u2/B"): 1}


def test_error_names_the_line_of_a_continued_command(tmp_path, small):
    path = tmp_path / "test.sdc"
    path.write_text("create_clock -name c \\\n  -period 10\n\nset_load 1 \\\n  [get_ports nope]\n")
    with pytest.raises(SdcError, match=rf"^{re.escape(str(path))}:5: no port matches, found 'nope'$"):
        read_sdc(path, small, NS, PF)


# a later command replaces the keys it names


COMMANDS = {
    "set_input_delay": ("set_input_delay {value} -clock c {flag} [get_ports b]", "input_delays", "b", NS),
    "set_output_delay": ("set_output_delay {value} -clock c {flag} [get_ports y]", "output_delays", "y", NS),
    "set_input_transition": ("set_input_transition {value} {flag} [get_ports b]", "input_transitions", "b", NS),
    "set_load port": ("set_load {value} {flag} [get_ports y]", "port_loads", "y", PF),
    "set_load net": ("set_load {value} {flag} [get_nets n]", "net_loads", "n", PF),
}


# set_load -rise and -fall are refused on nets
CASES = [(command, flag, order) for command in COMMANDS for flag in ("-rise", "-fall", "-min", "-max")
         for order in ("narrow after", "narrow before", "narrow alone")
         if not (command == "set_load net" and flag in ("-rise", "-fall"))]


@pytest.mark.parametrize("command, flag, order", CASES)
def test_later_command_replaces(tmp_path, small, command, flag, order):
    template, table, name, unit = COMMANDS[command]
    whole = template.format(value=1, flag="")
    narrow = template.format(value=2, flag=flag)
    lines = {"narrow after": [whole, narrow], "narrow before": [narrow, whole], "narrow alone": [narrow]}[order]
    constraints, _ = read_text(tmp_path, small, "create_clock -name c -period 10\n" + "\n".join(lines) + "\n")
    named = {key for key in ALL if flag[1:] in key}
    if order == "narrow after":
        expected = {key: (2 if key in named else 1) * unit for key in ALL}
    elif order == "narrow before":
        expected = every(1 * unit)
    else:
        expected = {key: 2 * unit for key in named}
    assert getattr(constraints, table) == {name: expected}


def test_pin_and_wire_load_of_a_port_add_up(tmp_path, small):
    constraints, _ = read_text(tmp_path, small, "set_load 1 -wire_load [get_ports y]\nset_load 2 [get_ports y]\n"
                                                "set_load 4 -pin_load -max [get_ports y]\n")
    assert constraints.port_loads == {"y": {("rise", "max"): 5e-12, ("rise", "min"): 3e-12,
                                            ("fall", "max"): 5e-12, ("fall", "min"): 3e-12}}


def test_set_load_takes_min_and_max_together(tmp_path, small):
    constraints, _ = read_text(tmp_path, small, "set_load 1 [get_ports y]\nset_load 2 -max -min -rise [get_ports y]\n")
    assert constraints.port_loads == {"y": {("rise", "max"): 2e-12, ("rise", "min"): 2e-12,
                                            ("fall", "max"): 1e-12, ("fall", "min"): 1e-12}}


def test_add_delay_keeps_the_larger_max_and_smaller_min(tmp_path, small):
    for first, second in ((1, 2), (2, 1)):
        constraints, _ = read_text(tmp_path, small, f"create_clock -name c -period 10\n"
                                                    f"set_input_delay {first} -clock c [get_ports b]\n"
                                                    f"set_input_delay {second} -clock c -add_delay [get_ports b]\n")
        assert constraints.input_delays == {"b": {(edge, "max"): 2e-9 for edge in EDGES}
                                            | {(edge, "min"): 1e-9 for edge in EDGES}}


def test_each_port_keeps_the_clock_edge_of_its_delays(tmp_path, small):
    constraints, _ = read_text(tmp_path, small, "create_clock -name c -period 10 -waveform {1 4}\n"
                                                "create_clock -name d -period 8\n"
                                                "set_input_delay 1 -clock c [get_ports b]\n"
                                                "set_input_delay 2 -clock d -clock_fall [get_ports b]\n"
                                                "set_input_delay 1 -clock c -clock_fall [get_ports {a[0]}]\n"
                                                "set_output_delay 3 -clock d -clock_fall [get_ports y]\n"
                                                "set_output_delay -max 3 -clock c [get_ports z]\n")
    assert [(clock.period, clock.waveform) for clock in constraints.clocks.values()] == [
        (1e-8, (1e-9, 4e-9)), (8e-9, (0.0, 4e-9))]
    assert constraints.input_clocks == {"b": ("d", "fall"), "a[0]": ("c", "fall")}
    assert constraints.output_clocks == {"y": ("d", "fall"), "z": ("c", "rise")}
    assert constraints.input_delays["b"] == every(6e-9)


# units


def test_units_ns_pf_against_ps_ff(small):
    nanoseconds = read_sdc(SDC / "units_ns.sdc", small, units.time_scale("1ns"), units.capacitance_scale(1, "pf"))
    picoseconds = read_sdc(SDC / "units_ps.sdc", small, 1e-12, 1e-15)
    for table in ("input_delays", "output_delays", "input_transitions", "port_loads", "net_loads"):
        assert getattr(nanoseconds, table) == getattr(picoseconds, table), table
    assert nanoseconds.clocks == picoseconds.clocks
    assert nanoseconds.clocks["c"].period == 2.5e-9
    assert nanoseconds.input_delays["a[0]"] == every(3.75e-10)
    assert nanoseconds.input_delays["b"] == every(1.8e-9)
    assert nanoseconds.port_loads["y"] == every(4.5e-15)
    assert nanoseconds.net_loads["n"] == every(1.7e-15)
    assert nanoseconds.input_transitions["a[1]"] == every(4.25e-11)
    assert picoseconds.time_unit == 1e-12 and picoseconds.capacitance_unit == 1e-15


# OpenSTA's reading of corners.sdc, from corners.tcl's output


def sections(text):
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("@"):
            current = found.setdefault(line[1:], [])
        elif current is not None:
            current.append(line)
    assert "end" in found, "corners_report.txt stops before @end"
    return found


def written_keys(words):
    edges = [edge for edge in EDGES if f"-{edge}" in words] or list(EDGES)
    passes = [pass_ for pass_ in PASSES if f"-{pass_}" in words] or list(PASSES)
    return [(edge, pass_) for edge in edges for pass_ in passes]


def printed(value, unit):
    """A value in seconds or farads as OpenSTA prints it with six digits in ns or pF."""
    return round(value / unit, 6)


def test_corners_as_opensta_reads_them(small):
    constraints = read_sdc(SDC / "corners.sdc", small, NS, PF)
    report = (SDC / "corners_report.txt").read_text()
    assert re.search(r"^ time 1ns$", report, re.M) and re.search(r"^ capacitance 1pF$", report, re.M)
    found = sections(report)

    # arrival at each input and its slew, from report_checks
    paths = 0
    for title, lines in found.items():
        if not title.startswith("path "):
            continue
        _, pass_, edge, port = title.split()
        text = "\n".join(lines)
        if "No paths found." in text:
            assert (edge, pass_) not in constraints.input_delays[port], title
            continue
        arrival = re.search(r"(-?[\d.]+) [v^] input external delay", text)
        slew = re.search(rf"^\s+([\d.]+)\s+[\d.]+\s+[\d.]+ [v^] {re.escape(port)} \(in\)$", text, re.M)
        assert arrival and slew, title
        assert printed(constraints.input_delays[port][(edge, pass_)], NS) == float(arrival.group(1)), title
        assert printed(constraints.input_transitions[port][(edge, pass_)], NS) == float(slew.group(1)), title
        paths += 1
    assert paths == 10

    # output delays and loads as write_sdc gives them back, a port's pin and wire loads added
    outputs, ports, nets = {}, {}, {}
    for line in (SDC / "corners_written.sdc").read_text().splitlines():
        words = line.split()
        if not words or words[0] not in ("set_output_delay", "set_load"):
            continue
        target = re.search(r"\[get_(ports|nets) \{(.+?)\}\]", line)
        value = next(float(word) for word in words[1:] if re.fullmatch(r"-?[\d.]+", word))
        table = outputs if words[0] == "set_output_delay" else nets if target.group(1) == "nets" else ports
        held = table.setdefault(target.group(2), {})
        for key in written_keys(words):
            held[key] = round(held.get(key, 0) + value, 6)
    for name, expected, unit in (("output_delays", outputs, NS), ("port_loads", ports, PF), ("net_loads", nets, PF)):
        held = {target: {key: printed(value, unit) for key, value in values.items()}
                for target, values in getattr(constraints, name).items()}
        assert held == expected, name
    assert set(ports) == {"y", "z"}

    # report_net: a port's load on its net, the least min and the greatest max over both edges
    for port in ("y", "z"):
        total = re.search(r"Total capacitance: ([\d.]+)-([\d.]+)", "\n".join(found[f"net {port}"]))
        loads = constraints.port_loads[port]
        assert printed(min(loads[(edge, "min")] for edge in EDGES), PF) == float(total.group(1))
        assert printed(max(loads[(edge, "max")] for edge in EDGES), PF) == float(total.group(2))
    wire = re.search(r"Wire capacitance: ([\d.]+)-([\d.]+)", "\n".join(found["net n"]))
    assert printed(constraints.net_loads["n"][("rise", "min")], PF) == float(wire.group(1))
    assert printed(constraints.net_loads["n"][("rise", "max")], PF) == float(wire.group(2))
