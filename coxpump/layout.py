"""`python -m coxpump.layout CELL [--param k=v ...]` -> build/layout/CELL.gds

Generator protocol (every layout cell follows it)
-------------------------------------------------
A cell's generator is the module coxpump/primitives/<cell>.py or coxpump/blocks/<cell>.py
(file name = cell name). It exposes:

    DEFAULT: dict                       every parameter with its default value; the type
                                        of the default is the type of the parameter
    generate(**params) -> klayout.db.Layout
                                        the layout, dbu 0.001, with exactly one top cell
                                        named <cell>; kit PCells are merged in (see
                                        coxpump.tech.gds); ports labelled on the metal text
                                        purpose (x/25) with the schematic's port names
    check_params(params) -> dict        (optional) DEFAULT updated with params, checked:
                                        unknown name, off-grid or below-minimum value
                                        raises ValueError naming the parameter
    schematic_params(**params) -> dict  (optional) {instance: {attr: value}}: the sizes
                                        of cells/<cell>/<cell>.sch for these parameters
                                        (coxpump.verify.netlist writes the sized copy)

`write(cell, params, path=None)` calls the generator and writes the GDS byte-identically
for the same parameters (fixed timestamps), which is what the tests check.
"""
from __future__ import annotations

import argparse
import importlib
import sys
from pathlib import Path

from coxpump import env

PACKAGES = ("coxpump.primitives", "coxpump.blocks")


def find_generator(cell: str):
    if not cell or not cell.replace("_", "").isalnum() or cell != cell.lower():
        raise env.SetupError(f"bad cell name '{cell}' (lower_snake_case)")
    for pkg in PACKAGES:
        path = env.REPO / pkg.replace(".", "/") / f"{cell}.py"
        if path.exists():
            mod = importlib.import_module(f"{pkg}.{cell}")
            for attr in ("DEFAULT", "generate"):
                if not hasattr(mod, attr):
                    raise env.SetupError(f"generator {pkg}.{cell} has no {attr}")
            return mod
    raise env.SetupError(f"no generator for cell '{cell}' (coxpump/primitives/{cell}.py or coxpump/blocks/{cell}.py)")


def generators() -> list[str]:
    """Every cell that has a generator, sorted."""
    out = []
    for pkg in PACKAGES:
        for p in sorted((env.REPO / pkg.replace(".", "/")).glob("*.py")):
            if not p.name.startswith("_"):
                out.append(p.stem)
    return sorted(out)


def check_params(mod, params: dict) -> dict:
    if hasattr(mod, "check_params"):
        return mod.check_params(dict(params))
    unknown = sorted(set(params) - set(mod.DEFAULT))
    if unknown:
        raise ValueError(f"unknown parameter '{unknown[0]}' (known: {', '.join(sorted(mod.DEFAULT))})")
    return {**mod.DEFAULT, **params}


def _convert(text: str, default):
    if isinstance(default, bool):
        if text.lower() in ("1", "true", "yes"):
            return True
        if text.lower() in ("0", "false", "no"):
            return False
        raise ValueError(f"not a boolean: {text}")
    if isinstance(default, int):
        return int(text)
    if isinstance(default, float):
        return float(text)
    return text


def parse_params(items: list[str], default: dict | None = None) -> dict:
    """['w_um=1.0', 'fingers=4'] -> dict, typed by `default` when given."""
    out = {}
    for it in items:
        if "=" not in it:
            raise ValueError(f"parameter '{it}' is not k=v")
        k, v = it.split("=", 1)
        k = k.strip()
        if default is not None:
            if k not in default:
                raise ValueError(f"unknown parameter '{k}' (known: {', '.join(sorted(default))})")
            try:
                out[k] = _convert(v.strip(), default[k])
            except ValueError:
                raise ValueError(f"parameter '{k}': cannot read '{v}' as {type(default[k]).__name__}")
        else:
            out[k] = v.strip()
    return out


def build(cell: str, params: dict | None = None):
    """The klayout.db.Layout of a cell for these parameters."""
    mod = find_generator(cell)
    full = check_params(mod, params or {})
    return mod.generate(**full)


def write(cell: str, params: dict | None = None, path: Path | None = None) -> Path:
    from coxpump.tech import gds

    layout = build(cell, params)
    path = Path(path) if path else env.build_dir("layout") / f"{cell}.gds"
    gds.write(layout, path)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="coxpump.layout", description="write build/layout/CELL.gds")
    ap.add_argument("cell")
    ap.add_argument("--param", action="append", default=[], metavar="k=v")
    ap.add_argument("-o", "--out", default=None, help="GDS path (default build/layout/CELL.gds)")
    a = ap.parse_args(argv)
    try:
        mod = find_generator(a.cell)
        params = parse_params(a.param, mod.DEFAULT)
        p = write(a.cell, params, a.out)
    except (env.SetupError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(p.relative_to(env.REPO) if p.is_relative_to(env.REPO) else p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
