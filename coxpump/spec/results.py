"""One measured figure, as a row of build/spec_results.csv (header fixed by the project's
conventions, Results: `sow` is the statement of work's wording of the row)."""
from __future__ import annotations

import csv
from dataclasses import dataclass, field, fields
from pathlib import Path

HEADER = ["block", "parameter", "view", "corner", "temp_c", "vdd_v", "seed",
          "measured", "unit", "limit_min", "limit_max", "sow", "pass"]


@dataclass
class Row:
    block: str
    parameter: str          # the row id in spec/coxpump.yaml
    measured: float
    unit: str = ""
    view: str = "schematic"
    corner: str = "tt/typ/typ"
    temp_c: float = 27.0
    vdd_v: float = 1.2
    seed: str = ""
    limit_min: str = ""     # filled from the spec table by the checker
    limit_max: str = ""
    sow: str = ""           # the statement of work's wording of the row (from the spec table)
    passed: str = ""
    # the ngspice decks that produced the figure (not in the CSV): the checker reads the
    # bench file, corner, temperature, supply, load and clock each one really used
    # (coxpump.spec.audit) and holds them against spec/coxpump.yaml
    decks: tuple = field(default=(), compare=False)

    def as_csv(self) -> dict:
        d = {f.name: getattr(self, f.name) for f in fields(self) if f.name != "decks"}
        d["pass"] = d.pop("passed")
        return {k: d[k] for k in HEADER}


def write_csv(rows: list[Row], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=HEADER)
        w.writeheader()
        for r in rows:
            w.writerow(r.as_csv())


def read_csv(path: Path) -> list[dict]:
    with open(path, newline="") as fh:
        return list(csv.DictReader(fh))
