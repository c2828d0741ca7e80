"""Process corners of the kit's ngspice libraries, by name.

A corner is written `mos/cap/res`, e.g. `tt/typ/typ` or `ss/wcs/wcs`, plus a
temperature and a supply. The `.lib` lines below are the kit's own sections.
"""
from __future__ import annotations

from dataclasses import dataclass

MOS = ("tt", "ss", "ff", "sf", "fs")
CAP = ("typ", "bcs", "wcs")
RES = ("typ", "bcs", "wcs")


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


def parse(name: str, **kw) -> Corner:
    """`tt`, `ss/wcs/wcs` ... -> Corner; a bad name is a one-line ValueError."""
    parts = name.split("/")
    if not 1 <= len(parts) <= 3:
        raise ValueError(f"corner: cannot read '{name}' (expected mos[/cap[/res]])")
    mos = parts[0]
    cap = parts[1] if len(parts) > 1 else "typ"
    res = parts[2] if len(parts) > 2 else "typ"
    return Corner(mos=mos, cap=cap, res=res, **kw)


TYPICAL = Corner()
# The short form of every bench: typical plus the two extremes that bound speed and supply.
QUICK = (
    Corner(),
    Corner(mos="ss", cap="wcs", res="wcs", temp_c=85.0, vdd_v=1.08),
    Corner(mos="ff", cap="bcs", res="bcs", temp_c=-40.0, vdd_v=1.32),
)


def full() -> list[Corner]:
    """The full form: MOS x CAP x RES extremes paired, x temperature x supply."""
    out = []
    for mos in MOS:
        for capres in ("typ", "bcs", "wcs"):
            for t in (-40.0, 27.0, 85.0):
                for v in (1.08, 1.2, 1.32):
                    out.append(Corner(mos=mos, cap=capres, res=capres, temp_c=t, vdd_v=v))
    return out
