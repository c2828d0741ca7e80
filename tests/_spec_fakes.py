"""Shared by the spec-checker tests: a planted bench's rows, each at every corner and seed its
spec row requires in the short form, with a deck written as a real bench writes one (bench
line, kit sections, .temp, supply, clock, load), so the real checker (coverage and deck
audit included) passes them; the tests then change one thing at a time."""
from __future__ import annotations

import zlib

import math
from pathlib import Path

import yaml

from coxpump.sim import corners
from coxpump.spec import run
from coxpump.spec.results import Row


def fake_deck(path: Path, spec: dict, bench_file: str, name: str, temp_c: float, vdd_v: float, mc: bool = False,
              **override) -> Path:
    """A deck as the benches write them; `override` replaces one line's value (temp, vdd, ...).
    `cond`: the spec row's conditions, whose load (load_f, load_a) the deck carries."""
    mos, cap, res = name.split("/")
    sfx = "_mismatch" if mc else ""
    d = spec["design"]
    cond = override.pop("cond", None) or {}
    la = cond.get("load_a", d["load_current_write_a"])
    la = la if isinstance(la, list) else [la]
    f = dict(bench=bench_file, mos=f"{mos}{sfx}", cap=f"{cap}{sfx}", res=f"{res}{sfx}", temp=f"{temp_c:g}",
             vdd=f"{vdd_v:g}", period=f"{1 / d['clock_frequency_hz']:g}",
             cl=f"{cond.get('load_f', d['load_capacitance_f']):g}", il=f"{la[0]:g}", ih=f"{la[-1]:g}")
    f.update(override)
    text = (f"* bench: {f['bench']}\n.lib cornerMOSlv.lib mos_{f['mos']}\n.lib cornerCAP.lib cap_{f['cap']}\n"
            f".lib cornerRES.lib res_{f['res']}\n.temp {f['temp']}\n.param vd={f['vdd']}\n"
            f"VDD vdd 0 PWL(0 0 100n {{vd}})\nVclk clk 0 PULSE(0 {{vd}} 1u 2n 2n 498n {f['period']})\n"
            f"CL vout vcl {f['cl']}\nVil ilc 0 PWL(0 0 1u 0 2u {f['il']} 49u {f['il']} 50u {f['ih']})\n.end\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def value_inside(sr: dict) -> float:
    lo, hi = sr.get("limit_min"), sr.get("limit_max")
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    return lo + 1 if lo is not None else hi * 0.5


def good_rows(spec_path: Path, deck_dir: Path, quick: bool = True) -> list[Row]:
    """Rows at every required corner and seed of every row, each inside its limits."""
    spec = yaml.safe_load(Path(spec_path).read_text())
    rows = []
    for rid, sr in spec["rows"].items():
        if sr.get("kind") == "coverage":
            continue
        val = value_inside(sr)
        if sr.get("kind") == "design":
            rows.append(Row(block=sr["block"], parameter=rid, measured=val, unit=sr["unit"]))
            continue
        keys, seeds = run.required(spec, rid, quick)
        for k in keys:
            *name, t, v = k.split()
            temp, vdd = float(t[:-1]), float(v[:-1])
            deck = fake_deck(deck_dir / rid / f"{len(rows)}.spice", spec, sr["bench"], name[0], temp, vdd,
                             cond=sr.get("conditions"))
            rows.append(Row(block=sr["block"], parameter=rid, measured=val, unit=sr["unit"], corner=" ".join(name),
                            temp_c=temp, vdd_v=vdd, decks=(deck,)))
        for s in seeds:
            c = corners.TYPICAL
            deck = fake_deck(deck_dir / rid / f"seed{s}.spice", spec, sr["bench"], c.name, c.temp_c, c.vdd_v, mc=True,
                             cond=sr.get("conditions"))
            rows.append(Row(block=sr["block"], parameter=rid, measured=val, unit=sr["unit"],
                            corner=f"{c.name} mismatch", temp_c=c.temp_c, vdd_v=c.vdd_v, seed=s, decks=(deck,)))
    return rows


def just_past(x: float, down: bool) -> float:
    """The next float below (down) or above x: one least step past a limit."""
    return math.nextafter(x, -math.inf if down else math.inf)


def private_sim_dir(monkeypatch, where: Path) -> None:
    """Send the run folders (build/sim/...) of a test's stand-in runs to `where`: a fake run
    must not write over the folder of a real run of the same name (a `make spec` running
    beside the tests reads its log and caches it)."""
    from coxpump import env
    orig = env.build_dir

    def build_dir(*parts: str) -> Path:
        if parts[:1] != ("sim",):
            return orig(*parts)
        p = Path(where).joinpath(*parts)
        p.mkdir(parents=True, exist_ok=True)
        return p
    monkeypatch.setattr(env, "build_dir", build_dir)


def fake_ngspice(calls: dict | None = None):
    """Stands in for the ngspice process (monkeypatch coxpump.sim.ngspice._ngspice): prints a
    value for every measurement the deck asks for, so a bench module's run() goes through its
    real deck writing without simulating."""
    import re as _re

    def fake(folder: Path, log: Path) -> int:
        deck = (folder / "deck.spice").read_text()
        if calls is not None:
            calls.setdefault(str(folder), set()).add(deck)
        names = _re.findall(r"^\s*meas\s+tran\s+(\w+)", deck, _re.M | _re.I)
        names += _re.findall(r"^\s*echo\s+RESULT\s+(\w+)", deck, _re.M)
        log.write_text("".join(f"RESULT {n} {1.0 + 1e-3 * (zlib.crc32(f'{n} {folder}'.encode()) % 997)}\n" for n in names))
        return 0
    return fake
