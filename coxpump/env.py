"""Where the kit, the tools and the build folder are; every miss is one clear line.

All paths come from $PDK_ROOT and the repository itself: nothing machine-specific
is written here.
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
CELLS = REPO / "cells"
SPEC_YAML = REPO / "spec" / "coxpump.yaml"
PDK_NAME = "ihp-sg13g2"


class SetupError(RuntimeError):
    """A missing tool, kit file or bad parameter: the message is one line naming it."""


def die(msg: str, code: int = 2) -> None:
    print(f"error: {msg}", file=sys.stderr)
    raise SystemExit(code)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set (it must point at the folder holding ihp-sg13g2)")
    kit = Path(root) / PDK_NAME
    if not kit.is_dir():
        raise SetupError(f"PDK_ROOT={root} has no {PDK_NAME} folder")
    return kit


def kit_file(rel: str) -> Path:
    """A file inside $PDK_ROOT/ihp-sg13g2, checked to exist."""
    p = pdk_root() / rel
    if not p.exists():
        raise SetupError(f"kit file missing: $PDK_ROOT/{PDK_NAME}/{rel}")
    return p


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"tool not found on PATH: {name}")
    return path


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (klayout module, pandas, docopt)."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    return sys.executable


def tool_env() -> dict:
    """Environment for ngspice, xschem and klayout: the kit, not the machine's default PDK."""
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["KLAYOUT_PATH"] = str(pdk_root() / "libs.tech" / "klayout")
    return env


def build_dir(*parts: str) -> Path:
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p
