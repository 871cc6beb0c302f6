"""Raw results per point, one CSV per corner, cell and worker under build/char."""

import csv
import io
from pathlib import Path

from sourceslew.characterise.deck import spice_number

FIELDS = ("series", "kind", "tin", "index2", "load", "ramp", "step", "stop",
          "delay", "transition", "glitch", "charge", "deck_hash")


def point_key(series, kind, tin, index2):
    return (series, kind, spice_number(tin), spice_number(index2))


class Store:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _files(self, corner, cell):
        return sorted((self.folder / corner / cell).glob("worker*.csv"))

    def load(self, corner, cell, deck_hash):
        """Rows of earlier runs made with the same deck hash, by point key."""
        rows = {}
        for path in self._files(corner, cell):
            with open(path, newline="") as handle:
                for row in csv.DictReader(handle):
                    if row.get("deck_hash") != deck_hash:
                        continue
                    rows[point_key(row["series"], row["kind"], float(row["tin"]), float(row["index2"]))] = row
        return rows

    def append(self, corner, cell, worker, rows):
        """Add rows to the worker's file in one write, so that an interrupt leaves no part of a row."""
        path = self.folder / corner / cell / f"worker{worker}.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = io.StringIO()
        writer = csv.DictWriter(text, fieldnames=FIELDS)
        if not path.exists():
            writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, "") for name in FIELDS})
        with open(path, "a", newline="") as handle:
            handle.write(text.getvalue())
