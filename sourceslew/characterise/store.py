"""Stored results under build/char: one file of JSON lines per corner, circuit and session slot.

A row holds a unit's key (a hash of the circuit, the ngspice settings and the unit's own lines) and
the measures of each of its points. A script's rows are written in one write when its end has been
read, so an interrupt or a dead process leaves whole rows only, or a last row cut short, which a
load drops.
"""

import json
from pathlib import Path

from sourceslew.characterise.deck import spice_number


class StoreError(RuntimeError):
    pass


def point_key(series, kind, tin, index2):
    return (series, kind, spice_number(tin), spice_number(index2))


class Store:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _files(self, corner, circuit):
        return sorted((self.folder / corner / circuit).glob("worker*.jsonl"))

    def load(self, corner, circuit):
        """{key: [measures of each point]} of earlier runs."""
        rows = {}
        for path in self._files(corner, circuit):
            text = path.read_text()
            lines = text.split("\n")
            for number, line in enumerate(lines, 1):
                if not line:
                    continue
                try:
                    row = json.loads(line)
                    rows[row["key"]] = row["values"]
                except (ValueError, KeyError, TypeError):
                    # a kill during the write can cut the last row only
                    if number == len(lines) and not text.endswith("\n"):
                        continue
                    raise StoreError(f"{path} line {number} is not a stored row: {line[:80]}") from None
        return rows

    def append(self, corner, circuit, slot, rows):
        """Add rows (key, label, [measures of each point]) to the slot's file in one write."""
        if not rows:
            return
        path = self.folder / corner / circuit / f"worker{slot}.jsonl"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = "".join(json.dumps({"key": key, "label": label, "values": values}) + "\n"
                       for key, label, values in rows)
        with open(path, "a+b") as handle:
            # a row cut short by a kill is dropped before the next rows are added
            size = handle.seek(0, 2)
            if size:
                handle.seek(size - 1)
                if handle.read(1) != b"\n":
                    handle.seek(0)
                    handle.truncate(handle.read().rfind(b"\n") + 1)
            handle.seek(0, 2)
            handle.write(text.encode())
