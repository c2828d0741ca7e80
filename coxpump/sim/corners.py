"""Process corners of the kit's ngspice libraries, by name.

A corner is written `mos/cap/res`, e.g. `tt/typ/typ` or `ss/wcs/wcs`, plus a
temperature and a supply ("ss/wcs/wcs 85C 1.08V" in full). The `.lib` lines below are
the kit's own sections. The corner names, the temperatures, the supplies, the short
form's corners (per row) and the full grid are read from spec/coxpump.yaml `corners:`
and `supply_v:`; nothing here types them again.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

import yaml

from coxpump import env


@lru_cache(maxsize=None)
def _table() -> dict:
    data = yaml.safe_load(env.SPEC_YAML.read_text())
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        raise ValueError(f"corners: spec/coxpump.yaml has no 'corners' section")
    return data


def _names(kind: str) -> tuple:
    return tuple(str(x) for x in _table()["corners"][kind])


MOS = _names("mos")
CAP = _names("cap")
RES = _names("res")


@dataclass(frozen=True)
class Corner:
    mos: str = "tt"
    cap: str = "typ"
    res: str = "typ"
    temp_c: float = 27.0
    vdd_v: float = 1.2
    hv: bool = False          # also load cornerMOShv (only if a block uses sg13_hv devices)
    mc: str = ""              # "" | "mismatch" | "stat": Monte Carlo sections of the kit

    def __post_init__(self):
        if self.mos not in MOS:
            raise ValueError(f"corner: unknown MOS corner '{self.mos}' (one of {', '.join(MOS)})")
        if self.cap not in CAP:
            raise ValueError(f"corner: unknown CAP corner '{self.cap}' (one of {', '.join(CAP)})")
        if self.res not in RES:
            raise ValueError(f"corner: unknown RES corner '{self.res}' (one of {', '.join(RES)})")
        if self.mc not in ("", "mismatch", "stat"):
            raise ValueError(f"corner: unknown Monte Carlo mode '{self.mc}'")

    @property
    def name(self) -> str:
        return f"{self.mos}/{self.cap}/{self.res}"

    def lib_lines(self) -> str:
        if self.mc == "stat":
            mos = "mos_tt_stat"
        elif self.mc == "mismatch":
            mos = f"mos_{self.mos}_mismatch"
        else:
            mos = f"mos_{self.mos}"
        lines = [f".lib cornerMOSlv.lib {mos}"]
        if self.hv:
            lines.append(f".lib cornerMOShv.lib {mos}")
        lines.append(f".lib cornerCAP.lib cap_{self.cap}")
        lines.append(f".lib cornerRES.lib res_{self.res}")
        # the diodes (the antenna diode dpantenna): the kit's diode sections differ only in the
        # Schottky's parameters, the antenna diodes are the same in each: one section for every corner
        lines.append(".lib cornerDIO.lib dio_tt")
        lines.append(f".temp {self.temp_c:g}")
        return "\n".join(lines) + "\n"


_TEXT = re.compile(r"^\s*(\S+)\s+([-+]?[0-9.]+)C\s+([0-9.]+)V\s*$")


def from_text(text: str) -> Corner:
    """"ss/wcs/wcs 85C 1.08V" -> Corner; anything else is a one-line ValueError."""
    m = _TEXT.match(str(text))
    if not m:
        raise ValueError(f"corner: cannot read '{text}' (expected 'mos/cap/res <T>C <VDD>V')")
    return parse(m.group(1), temp_c=float(m.group(2)), vdd_v=float(m.group(3)))


def text(c: Corner) -> str:
    """The corner as spec/coxpump.yaml writes it (the inverse of from_text)."""
    return key(c.name, c.temp_c, c.vdd_v)


def key(name: str, temp_c: float, vdd_v: float) -> str:
    """A spec row's corner, temperature and supply as one text: "ss/wcs/wcs 85C 1.08V"."""
    return f"{name} {float(temp_c):g}C {float(vdd_v):g}V"


def parse(name: str, **kw) -> Corner:
    """`tt`, `ss/wcs/wcs` ... -> Corner; a bad name is a one-line ValueError."""
    parts = name.split("/")
    if not 1 <= len(parts) <= 3:
        raise ValueError(f"corner: cannot read '{name}' (expected mos[/cap[/res]])")
    mos = parts[0]
    cap = parts[1] if len(parts) > 1 else "typ"
    res = parts[2] if len(parts) > 2 else "typ"
    return Corner(mos=mos, cap=cap, res=res, **kw)


TYPICAL = from_text(_table()["corners"]["typical"])
# The short form's default corners (spec/coxpump.yaml corners.quick): typical plus the two
# extremes that bound speed and supply; a row may name its own (row_quick).
QUICK = tuple(from_text(x) for x in _table()["corners"]["quick"])
SUPPLY = tuple(float(_table()["supply_v"][k]) for k in ("min", "typ", "max"))
TEMPERATURES = tuple(float(_table()["corners"]["temperatures_c"][k]) for k in ("min", "typ", "max"))


def full() -> list[Corner]:
    """The full form (spec/coxpump.yaml corners.full_grid): MOS x CAP/RES paired x
    temperature x supply."""
    g = _table()["corners"]["full_grid"]
    out = []
    for mos in g["mos"]:
        for capres in g["capres_paired"]:
            for t in g["temperatures_c"]:
                for v in g["supplies_v"]:
                    out.append(Corner(mos=mos, cap=capres, res=capres, temp_c=float(t), vdd_v=float(v)))
    return out


def row_quick(row_id: str) -> list[Corner]:
    """The short form's corners of one spec row: its own `quick_corners`, else corners.quick."""
    rows = _table()["rows"]
    if row_id not in rows:
        raise ValueError(f"corners: no spec row '{row_id}' in spec/coxpump.yaml")
    names = rows[row_id].get("quick_corners") or _table()["corners"]["quick"]
    return [from_text(x) for x in names]


def union(*lists) -> list[Corner]:
    """The corners of several lists, each once, in first-seen order."""
    out = []
    for lst in lists:
        for c in lst:
            if c not in out:
                out.append(c)
    return out
