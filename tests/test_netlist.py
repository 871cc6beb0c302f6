import re
from pathlib import Path

import pytest

from sourceslew.timing import netlist
from sourceslew.timing.netlist import VerilogError, read_verilog

CALC = Path(__file__).resolve().parent / "cases" / "calc"
ALIASES = CALC / "verilog" / "aliases.v"


def variant(tmp_path, old, new, source=ALIASES):
    """A copy of a case with one line replaced; the copy's path and the number of the new line."""
    lines = source.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if line == old]
    assert len(found) == 1, f"{old!r} is not one line of {source}"
    lines[found[0]:found[0] + 1] = new.splitlines()
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path, found[0] + 1


def refused(path, line, text, top=None):
    with pytest.raises(VerilogError) as caught:
        read_verilog(path, top=top)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}:{line}: ")
    assert message.endswith(f", found '{text}'")
    return message


# Yosys and OpenROAD netlists


def yosys_instances(text):
    """{instance: (cell, {pin: connection})} of Yosys's write_verilog layout, read line by line."""
    instances = {}
    current = None
    for line in text.splitlines():
        head = re.fullmatch(r"  (sky130_fd_sc_hd__\w+) (\S+) \(", line)
        pin = re.fullmatch(r"    \.(\w+)\((.*)\),?", line)
        if head:
            current = instances[head.group(2)] = (head.group(1), {})
        elif pin:
            current[1][pin.group(1)] = pin.group(2)
    return instances


def test_yosys_netlist_read_back():
    path = CALC / "yosys" / "addsel_mapped.v"
    netlist = read_verilog(path)
    expected = yosys_instances(path.read_text())
    assert netlist.module == "addsel"
    assert len(netlist.instances) == len(expected) == 127
    assert {instance.name: (instance.cell, instance.pins) for instance in netlist.instances} == expected
    by_name = {instance.name: instance for instance in netlist.instances}
    assert by_name["_118_"].pins == {"A": "a[6]", "Y": "_053_"}
    assert by_name["_238_"].cell == "sky130_fd_sc_hd__a21oi_1"
    assert by_name["_238_"].pins == {"A1": "_045_", "A2": "_046_", "B1": "s", "Y": "_047_"}
    assert by_name["_244_"].pins["Y"] == "y[7]"
    assert [port.name for port in netlist.ports[:9]] == [f"a[{bit}]" for bit in range(7, -1, -1)] + ["b[7]"]
    assert {port.direction for port in netlist.ports if port.name.startswith(("y", "carry"))} == {"output"}
    assert len(netlist.ports) == 34
    assert netlist.aliases == {}


def test_openroad_escaped_names_and_bus_bits():
    netlist = read_verilog(CALC / "openroad" / "hier_flat.v")
    by_name = {instance.name: instance for instance in netlist.instances}
    assert len(by_name) == 21
    assert [port.name for port in netlist.ports[:3]] == ["in.x", "out.y", "a[7]"]
    assert by_name["buf.x"].pins == {"A": "in.x", "Y": "out.y"}
    # a bus of an escaped name, \u1/p[0]/n [1], and an escaped scalar holding brackets
    assert by_name["u1/p[0]/g0"].pins == {"A": "u1/p[0]/n[0]", "B": "u1/p[0]/n[1]", "Y": "mid[0]"}
    assert by_name["u1/p[0]/i1"].pins["Y"] == "u1/p[0]/odd[1]"
    assert {"u1/p[0]/n[0]", "u1/p[0]/n[1]", "u1/p[0]/odd[1]"} <= netlist.nets
    assert netlist.net("y[4]") == "a[4]"


def test_openroad_tied_pin_is_an_undeclared_net(tmp_path):
    # OpenROAD writes the 1'b1 of a flattened module as a net it never declares
    path = CALC / "openroad" / "tied_flat.v"
    message = refused(path, 8, "u1/one_")
    assert "undeclared net" in message


def test_escaped_name_clashing_with_a_bus_bit(tmp_path):
    path, line = variant(tmp_path, "  wire [1:0] pair;", "  wire [1:0] pair;\n  wire \\pair[1] ;")
    assert "declared twice" in refused(path, line + 1, "pair[1]")


# assigns and constants


def test_assign_aliases_and_constants():
    netlist = read_verilog(ALIASES)
    assert [(port.name, port.direction) for port in netlist.ports] == (
        [(f"a[{bit}]", "input") for bit in (3, 2, 1, 0)] + [("b", "input"), ("s", "input")]
        + [(f"y[{bit}]", "output") for bit in (3, 2, 1, 0)] + [("z[1]", "output"), ("z[0]", "output")]
        + [("w", "output"), ("q[0]", "output")])
    by_name = {instance.name: instance for instance in netlist.instances}
    assert by_name["u1"].pins == {"A": "rev[1]", "B": 1, "Y": "n1"}
    assert by_name["u1"].line == 18
    assert by_name["u2/x"].pins == {"A1": "n2", "A2": "pair[0]", "Y": "w"}
    assert by_name["u3"].pins == {"A": "b", "Y": "q[0]"}
    # rev is declared [0:3], so its bit 0 is a's bit 3
    assert [netlist.net(f"rev[{bit}]") for bit in range(4)] == ["a[3]", "a[2]", "a[1]", "a[0]"]
    assert netlist.net("n2") == "s"
    assert [netlist.net("pair[1]"), netlist.net("pair[0]")] == ["b", 0]
    assert [netlist.net(f"y[{bit}]") for bit in (3, 2, 1, 0)] == ["n1", "a[3]", "a[2]", 1]
    assert [netlist.net("z[1]"), netlist.net("z[0]")] == [1, 0]
    assert netlist.net("w") == "w"


def test_part_select_of_an_ascending_range(tmp_path):
    path, _ = variant(tmp_path, "  assign z = 2'h2;", "  assign z = { rev[2:3] };")
    netlist = read_verilog(path)
    assert [netlist.net("z[1]"), netlist.net("z[0]")] == ["a[1]", "a[0]"]


def test_inout_port(tmp_path):
    path, _ = variant(tmp_path, "  output w;", "  inout w;")
    assert [(port.name, port.direction) for port in read_verilog(path).ports if port.name == "w"] == [("w", "inout")]


def test_assign_loop(tmp_path):
    path, line = variant(tmp_path, "  assign hold = s;", "  assign hold = n2;")
    assert "loop" in refused(path, line - 1, "n2")


# refusals


@pytest.mark.parametrize("old, new, offset, text, what", [
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A(b) .Y(n1));", 0, ".", "expected ')' or ','"),
    ("  assign z = 2'h2;", "  always @(posedge s) hold <= b;", 0, "always", "behavioural"),
    ("  wire n1, n2, hold;", "  wire n1, n2, hold;\n  reg r;", 1, "reg", "behavioural"),
    ("  assign n2 = hold;", "  assign n2 = hold & b;", 0, "&", "operators"),
    ("  assign z = 2'h2;", "  assign z = ~a[1:0];", 0, "~", "operators"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (b, n1);", 0, "b", "positional"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A(b), .A(s), .Y());", 0, "A", "connected twice"),
    ("  assign z = 2'h2;", "  assign z = 2'h2;\n  assign n2 = b;", 1, "n2", "second assign (first on line 32)"),
    ("  assign z = 2'h2;", "  assign z = a;", 0, "a", "assign of 4 bits to 2 bits"),
    ("  assign z = 2'h2;", "  assign z = { a[1], b, s };", 0, "{ a[1], b, s }", "assign of 3 bits to 2 bits"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A(nowhere), .Y());", 0, "nowhere", "undeclared net"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A({b, s}), .Y());", 0, "{b, s}", "takes one bit"),
    ("  assign z = 2'h2;", "  assign z = a[4:3];", 0, "a", "index 4 is outside a[3:0]"),
    ("  assign z = 2'h2;", "  assign z = a[0:1];", 0, "a", "runs against a[3:0]"),
    ("  assign z = 2'h2;", "  assign z = 2'hx;", 0, "2'hx", "undefined"),
    ("  assign z = 2'h2;", "  assign z = 2'h7;", 0, "2'h7", "does not fit"),
    ("  assign z = 2'h2;", "  assign a = 4'h0;", 0, "a", "input port"),
    ("  input s;", "  input s;\n  wire [1:0] s;", 1, "s", "another range"),
    ("  wire [1:0] pair;", "  wire [1:0] pair;\n  wire [1:0] pair;", 1, "pair", "declared a wire twice"),
    ("  input b;", "  input b;\n  output b;", 1, "b", "declared a port twice"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A(a[7]), .Y());", 0, "a", "index 7 is outside a[3:0]"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A(a), .Y());", 0, "a", "takes one bit and is given 4"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A(b[0]), .Y());", 0, "0", "bit select of the scalar net b"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u1 (.A(b), .Y());", 0, "u1", "defined twice (first on line 18)"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A(wire), .Y());", 0, "wire", "a keyword stands there"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.input(b), .Y());", 0, "input", "a keyword stands there"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 wire (.A(b), .Y());", 0, "wire", "a keyword stands there"),
    ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (\n    .A(b),\n    .Y()\n  );\n  assign q = b;", 4, "q",
     "undeclared net"),
])
def test_refused(tmp_path, old, new, offset, text, what):
    path, line = variant(tmp_path, old, new)
    assert what in refused(path, line + offset, text)


def test_hierarchy_and_top(tmp_path):
    path, line = variant(tmp_path, "  assign z = 2'h2;", "  sub u9 (.a(b), .y());")
    path.write_text(path.read_text() + "\nmodule sub(a, y);\n  input a;\n  output y;\nendmodule\n")
    sub = path.read_text().splitlines().index("module sub(a, y);") + 1
    assert "hierarchy" in refused(path, line, "sub", top="aliases")
    assert "several modules" in refused(path, sub, "aliases, sub")
    assert "no module named top" in refused(path, 3, "aliases, sub", top="top")
    assert read_verilog(path, top="sub").module == "sub"
    assert read_verilog(ALIASES).module == read_verilog(ALIASES, top="aliases").module == "aliases"
    refused(ALIASES, 3, "aliases", top="sub")


def test_unterminated_comment(tmp_path):
    path, line = variant(tmp_path, "  assign z = 2'h2;", "  /* assign z = 2'h2;")
    assert "unterminated comment" in refused(path, line, "/*")


def test_lines_count_past_comments_and_attributes(tmp_path):
    path, line = variant(tmp_path, "  assign z = 2'h2;",
                         "  /* one\n  two */ (* keep,\n  src = \"x\" *) // three\n  assign z = 2'h2; assign q = b;")
    assert "undeclared net" in refused(path, line + 3, "q")


def test_unterminated_attribute(tmp_path):
    path, line = variant(tmp_path, "  assign z = 2'h2;", "  (* keep\n  assign z = 2'h2;")
    assert "unterminated attribute" in refused(path, line, "(*")


@pytest.mark.parametrize("source, change", [
    (CALC / "yosys" / "addsel_mapped.v", None),
    (ALIASES, None),
    (ALIASES, ("  assign z = 2'h2;", "  sky130_fd_sc_hd__inv_1 u9 (.A( a [ 01 ] ), .Y(n1));")),
])
def test_instances_read_in_one_match_are_those_of_the_token_parser(tmp_path, monkeypatch, source, change):
    path = source if change is None else variant(tmp_path, *change, source=source)[0]

    def instances():
        read = read_verilog(path).instances
        return [(instance.name, instance.cell, instance.pins, instance.line) for instance in read]

    quick = instances()
    monkeypatch.setattr(netlist._Parser, "quick_instance", lambda parser, module: False)
    assert quick == instances()


@pytest.mark.parametrize("end, text, what", [
    ("  /* open", "/*", "unterminated comment"),
    ("  (* keep", "(*", "unterminated attribute"),
    ("  (*) /* closed */ (* closed *)", "reg", "behavioural"),
])
def test_a_comment_never_closed_is_refused_before_an_earlier_error(tmp_path, end, text, what):
    path, line = variant(tmp_path, "  wire n1, n2, hold;", "  reg r;\n  wire n1, n2, hold;")
    path.write_text(path.read_text() + end + "\n")
    where = line if text == "reg" else len(path.read_text().splitlines())
    assert what in refused(path, where, text)
