"""The decks behind every figure, held against spec/coxpump.yaml.

A bench module attaches to each Row the ngspice decks that produced it (Row.decks, the
run folders' deck.spice). For every measured row the checker reads each of those decks as
ngspice ran it and compares it with the spec table, so a bench that runs at another
temperature, supply, corner, clock or load than the table says, or whose figure comes from
another template than the row's `bench`, fails the run:

  * bench: the deck's first line `* bench: <path>` names the template it was filled from;
    it must be the row's `bench` (or one of its `also_benches`: a figure read from the runs
    of several benches), and that file must exist;
  * corner: the kit sections `.lib cornerMOSlv.lib mos_<m>` (`_mismatch` for a Monte Carlo
    row), `cornerCAP.lib cap_<c>`, `cornerRES.lib res_<r>` must be the row's `mos/cap/res`;
  * temperature: `.temp` equals the row's temp_c;
  * supply: the final value of the source on node vdd equals the row's vdd_v;
  * clock (pump and reducer decks): the period of the ideal clock on `clk` is
    1 / design.clock_frequency_hz;
  * load (pump and reducer decks): a load capacitor `CL vout ...` has the row's
    conditions.load_f (except in a settling step, marked on its second line, whose nodes
    only start the measuring run that carries the figure's load); where the deck has a load
    current (the start-up bench's control source `Vil`, the held-state bench's `IL` on vout),
    each of the row's conditions.load_a is one of its levels (0 where it draws none); a deck
    that forces vout (the load line) has none: its figure is computed at the row's current.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from coxpump import env

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
PUMP_BLOCKS = ("charge_pump", "clock_reducer")
SETTLE_MARK = "* settling step:"      # second line of a held-state settling deck (pump_bench.SETTLE_MARK)


class DeckError(ValueError):
    pass


def spice_num(text: str, params: dict | None = None) -> float:
    """A SPICE number ("20p", "1.2", "1e-6", "{vd}") as a float."""
    s = str(text).strip()
    if s.startswith("{") and s.endswith("}"):
        name = s[1:-1].strip().lower()
        if params is None or name not in params:
            raise DeckError(f"parameter {name} not defined in the deck")
        return params[name]
    m = _NUM.match(s)
    if not m:
        raise DeckError(f"cannot read '{s}' as a number")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _params(text: str) -> dict:
    out = {}
    for m in re.finditer(r"^\s*\.param\s+(.*)$", text, re.M | re.I):
        for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)):
            try:
                out[k.lower()] = spice_num(v, out)
            except DeckError:
                pass
    return out


def _source_value(spec: str, params: dict, last: bool = True) -> float | list:
    """Value of a V source's specification: DC value, or the PWL's values (last one or all)."""
    s = spec.strip()
    m = re.match(r"(?i)pwl\s*\((.*)\)", s)
    if m:
        toks = m.group(1).replace(",", " ").split()
        vals = [spice_num(v, params) for v in toks[1::2]]
        return vals[-1] if last else vals
    m = re.match(r"(?i)(?:dc\s+)?(\S+)", s)
    return spice_num(m.group(1), params)


def read_deck(path: Path) -> dict:
    """What a deck really runs at: bench, MOS/CAP/RES sections, temperature, supply, clock
    period, load capacitance and load-current levels (None where the deck has none)."""
    text = Path(path).read_text(errors="replace")
    first = text.splitlines()[0] if text else ""
    m = re.match(r"^\*\s*bench:\s*(\S+)", first)
    params = _params(text)
    out = {"bench": m.group(1) if m else None}
    for kind, lib in (("mos", "cornerMOSlv.lib"), ("cap", "cornerCAP.lib"), ("res", "cornerRES.lib")):
        found = re.findall(rf"^\s*\.lib\s+\S*{re.escape(lib)}\s+{kind}_(\w+)", text, re.M | re.I)
        out[kind] = sorted(set(found))
    temps = re.findall(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
    out["temp_c"] = [spice_num(t) for t in temps]
    vdd = re.findall(r"^\s*V\w*\s+vdd\s+(?:0|gnd)\s+(.+)$", text, re.M | re.I)
    out["vdd_v"] = [_source_value(v, params) for v in vdd]
    clk = re.findall(r"^\s*V\w*\s+clk\s+(?:0|gnd)\s+PULSE\s*\((.*)\)", text, re.M | re.I)
    out["clock_period_s"] = [spice_num(c.replace(",", " ").split()[6], params) for c in clk]
    cl = re.findall(r"^\s*C\w*\s+vout\s+\S+\s+(\S+)", text, re.M | re.I)
    out["load_f"] = [spice_num(c, params) for c in cl]
    out["settling"] = len(text.splitlines()) > 1 and text.splitlines()[1].startswith(SETTLE_MARK)
    il = re.findall(r"^\s*Vil\s+\S+\s+(?:0|gnd)\s+(.+)$", text, re.M | re.I) \
        or re.findall(r"^\s*I\w*\s+vout\s+(?:0|gnd)\s+(.+)$", text, re.M | re.I)
    out["load_a"] = _source_value(il[0], params, last=False) if il else None
    return out


def _close(a: float, b: float, rel: float = 1e-9) -> bool:
    return math.isclose(a, b, rel_tol=rel, abs_tol=1e-15)


def audit_row(row, spec: dict) -> list[str]:
    """Problems of one row's decks against the spec table (empty: consistent)."""
    sr = spec["rows"].get(row.parameter)
    if sr is None or sr.get("kind") != "measured":
        return []
    where = f"{row.parameter} {row.corner} {row.temp_c:g}C {row.vdd_v:g}V" + (f" seed {row.seed}" if row.seed else "")
    if not row.decks:
        return [f"{where}: no deck recorded for a measured figure"]
    problems = []
    bench = str(sr.get("bench", "")).split()[0] if sr.get("bench") else ""
    benches = [bench] + [str(b) for b in sr.get("also_benches") or []]
    name = row.corner.split()[0]
    parts = [p for p in name.split("/") if p != "mismatch"]    # reducer: "tt/typ/typ/mismatch"
    mc = "mismatch" in row.corner
    design = spec.get("design", {})
    for deck in row.decks:
        d = Path(deck)
        try:
            got = read_deck(d)
        except (OSError, DeckError, IndexError) as e:
            problems.append(f"{where}: deck {d} unreadable ({e})")
            continue
        tag = f"{where}: deck {d.parent.relative_to(env.BUILD) if d.parent.is_relative_to(env.BUILD) else d}"
        if got["bench"] not in benches:
            problems.append(f"{tag} comes from {got['bench']}, the spec row names {' or '.join(benches)}")
        want = dict(zip(("mos", "cap", "res"), parts)) if len(parts) == 3 else {}
        for kind in ("mos", "cap", "res"):
            sec = want.get(kind)
            exp = [f"{sec}_mismatch" if mc else sec] if sec else None
            if exp is None or got[kind] != exp:
                problems.append(f"{tag} runs {kind} section(s) {got[kind]}, the row says {exp}")
        if len(got["temp_c"]) != 1 or not _close(got["temp_c"][0], row.temp_c):
            problems.append(f"{tag} runs at .temp {got['temp_c']}, the row says {row.temp_c:g}")
        if len(got["vdd_v"]) != 1 or not _close(got["vdd_v"][0], row.vdd_v):
            problems.append(f"{tag} supplies vdd {got['vdd_v']}, the row says {row.vdd_v:g}")
        if sr.get("block") in PUMP_BLOCKS:
            period = 1.0 / float(design["clock_frequency_hz"])
            if len(got["clock_period_s"]) != 1 or not _close(got["clock_period_s"][0], period):
                problems.append(f"{tag} clocks at period {got['clock_period_s']}, the table's "
                                f"clock_frequency_hz gives {period:g} s")
            cond = sr.get("conditions") or {}
            if "load_f" not in cond or "load_a" not in cond:
                problems.append(f"{where}: the spec row's conditions give no load_f / load_a to hold the decks against")
                continue
            cl = float(cond["load_f"])
            if not got["settling"] and any(not _close(c, cl) for c in got["load_f"]):
                problems.append(f"{tag} loads vout with {got['load_f']} F, the row's condition is {cl:g} F")
            if got["load_a"] is not None and not got["settling"]:
                levels = []
                for v in got["load_a"]:             # the deck's dc load levels, in time order
                    if v != 0.0 and not (levels and _close(levels[-1], v)):
                        levels.append(v)
                want = cond["load_a"] if isinstance(cond["load_a"], list) else [cond["load_a"]]
                want = [float(w) for w in want]
                if len(want) > 1:
                    ok = len(levels) == len(want) and all(_close(a, b) for a, b in zip(levels, want))
                elif want[0] == 0.0:
                    ok = not levels
                elif len(levels) == 1:
                    ok = _close(levels[0], want[0])
                else:   # a deck with a load change (start-up): state 00's level first, state 11's last
                    state = str(cond.get("state", "")).split()[0:1]
                    at = levels[-1] if state and state[0].startswith("11") else (levels[0] if levels else None)
                    ok = at is not None and _close(at, want[0])
                if not ok:
                    problems.append(f"{tag} draws load currents {levels or [0.0]} A, the row's condition is {want} A")
    return problems
