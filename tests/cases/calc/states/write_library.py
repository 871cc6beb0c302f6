"""Writes states.lib beside this script: inv_1, a21oi_1, mux2i_1 and fa_2 copied from
lib/sourceslew_hd_tt_025C_1v80.lib, each timing group followed by a conditional group for every side
state in which its pin switches the output with the group's sense (inv_1 has none).

    build/venv/bin/python tests/cases/calc/states/write_library.py

A conditional group holds the default group's tables times a factor, one for the delays and one for
the transitions. a21oi_1 B1 to Y takes the ratios of the design review's four-group cell (R34), so its
fastest state is !A1&!A2. Every other group's states take 0.95 of the delays for the last in counting
order and 0.1 less for each before it, and 1.05 of the transitions for the first and 0.1 less for each
after it, so that no state ties with the default and a state with a faster delay can hold a larger
slew than the default.
"""

import re
import subprocess
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[3]
sys.path.insert(0, str(ROOT))

from sourceslew.liberty.function import Function, sensitising_states  # noqa: E402

SOURCE = ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
TARGET = FOLDER / "states.lib"
NAME = "sourceslew_states_tt_025C_1v80"
CELLS = ("inv_1", "a21oi_1", "mux2i_1", "fa_2")
PREFIX = "sky130_fd_sc_hd__"

# (delay factor, transition factor) by cell, pin and state
FACTORS = {
    ("a21oi_1", "B1", "!A1&!A2"): (0.4, 0.7),
    ("a21oi_1", "B1", "!A1&A2"): (0.8, 0.9),
    ("a21oi_1", "B1", "A1&!A2"): (0.9, 1.1),
}


def block(text, start):
    """The end of the group whose opening brace is the first at or after start."""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ValueError(f"unclosed group at {start}")


def condition(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def sdf_condition(state):
    return " && ".join(f"{name} == 1'b{level}" for name, level in state.items())


def scaled(group, delay, transition):
    """A timing group's text with its delay and transition values times the factors."""
    def table(match):
        factor = delay if match.group(1).startswith("cell_") else transition
        values = re.sub(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?",
                        lambda number: f"{float(number.group(0)) * factor:.7g}", match.group(3))
        return match.group(1) + match.group(2) + values
    return re.sub(r"((?:cell|rise|fall)_(?:rise|fall|transition)) (\([^)]*\) \{.*?values )(\(.*?\) ;)", table,
                  group, flags=re.S)


def conditional(cell, pin, function, group):
    """The conditional groups that follow one default group."""
    related = re.search(r'related_pin : "(\w+)" ;', group).group(1)
    sense = re.search(r"timing_sense : (\w+) ;", group).group(1)
    states = [state for state in sensitising_states(function, related, function.inputs).get(sense, []) if state]
    out = []
    for number, state in enumerate(states):
        when = condition(state)
        default = (0.95 - 0.1 * (len(states) - 1 - number), 1.05 - 0.1 * number)
        delay, transition = FACTORS.get((cell, related, when), default)
        text = scaled(group, delay, transition)
        head = f'timing_sense : {sense} ;\n'
        indent = re.search(r"\n( *)timing_sense", group).group(1)
        text = text.replace(head, head + f'{indent}when : "{when}" ;\n{indent}sdf_cond : "{sdf_condition(state)}" ;\n', 1)
        out.append(text)
    return out


def cell_text(source, cell):
    start = source.index(f'  cell ("{PREFIX}{cell}")')
    end = block(source, start)
    text = source[start:end]
    pieces, position = [], 0
    for found in re.finditer(r'    pin \("(\w+)"\) \{', text):
        pin_end = block(text, found.start())
        pin = text[found.start():pin_end]
        function = re.search(r'function : "([^"]*)" ;', pin)
        if function is None:
            continue
        parsed = Function(function.group(1))
        out, inner = [], 0
        for timing in re.finditer(r" *timing \(\) \{", pin):
            timing_end = block(pin, timing.start())
            group = pin[timing.start():timing_end]
            out.append(pin[inner:timing_end])
            out += ["\n" + text for text in conditional(cell, found.group(1), parsed, group)]
            inner = timing_end
        out.append(pin[inner:])
        pieces.append(text[position:found.start()] + "".join(out))
        position = pin_end
    pieces.append(text[position:])
    return "".join(pieces)


def main():
    source = SOURCE.read_text()
    commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", str(SOURCE)],
                            capture_output=True, text=True).stdout.strip()
    head = source[source.index("library ("):source.index('  cell ("')]
    head = re.sub(r'library \("[^"]*"\)', f'library ("{NAME}")', head, count=1)
    comment = (f"/*\n  {NAME}: {', '.join(CELLS)} of {SOURCE.relative_to(ROOT)} at commit {commit},\n"
               f"  with a conditional group for each side state\n"
               f"  written by tests/cases/calc/states/write_library.py as a test input\n*/\n")
    cells = "".join(cell_text(source, cell) + "\n" for cell in CELLS)
    TARGET.write_text(comment + head + cells + "}\n")
    print(f"wrote {TARGET}", file=sys.stderr)


if __name__ == "__main__":
    main()
