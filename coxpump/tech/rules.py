"""Design-rule values read from the kit's DRC deck parameters (sg13g2_tech_default.json).

`rule("M1_b")` -> 0.18 (um). Only rules the generators use are named in code; the
meaning of each is in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/docs/main_rules.md.
"""
from __future__ import annotations

import functools
import json

from coxpump import env

RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DBU_UM = 0.001          # layout unit: 1 nm; every coordinate in the generators is in nm
GRID_NM = 5             # manufacturing grid: rule 'grid' = 0.005 (checked in tests)


# Rules of drc/docs/extra_rules.md that the deck's JSON does not carry (checked by the
# full deck all the same): Mn.c1 = M2.c1..M5.c1, "Metal(n) endcap enclosure of Via(n-1)".
EXTRA_RULES = {"Mn_c1": 0.05}


@functools.lru_cache(maxsize=None)
def _rules() -> dict:
    data = json.loads(env.kit_file(RULES_JSON).read_text())
    return {**EXTRA_RULES, **data.get("drc_rules", data)}


def rule(name: str) -> float:
    """A rule value in um (or its own unit for densities/counts)."""
    try:
        return float(_rules()[name])
    except KeyError:
        raise ValueError(f"rule '{name}' is not in the kit's {RULES_JSON}") from None


def nm(name: str) -> int:
    """A length rule in nm (integer, on the 5 nm grid)."""
    v = round(rule(name) * 1000)
    return v


def snap_up(v_nm: float, grid: int = GRID_NM) -> int:
    return int(-(-round(v_nm) // grid) * grid)


def on_grid(v_um: float, grid_nm: int = GRID_NM) -> bool:
    n = v_um * 1000
    return abs(n - round(n)) < 1e-6 and round(n) % grid_nm == 0
