"""The start-up counter (rtl/counter.v): Icarus bench, Yosys mapping to sg13g2_stdcell,
gate-level bench and the SPICE netlist the pump benches use.

`python -m coxpump.sim.counter` (= `make counter`) runs the whole flow for the typ,
slow and fast liberty files and prints the cell count and area per corner.

The mapped netlist is converted to SPICE here: port order comes from the kit's own
subcircuit lines in libs.ref/sg13g2_stdcell/spice (read at run time, not copied), and
the counter subcircuit gets explicit vdd/vss ports so the pump can supply it.
"""
from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from coxpump import env

RTL = env.REPO / "rtl"
TC_DEFAULT = 48
LIBERTY = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STD = "libs.ref/sg13g2_stdcell"


@dataclass
class Mapped:
    corner: str
    verilog: Path
    spice: Path
    cells: int
    area_um2: float


def _run(cmd: list[str], cwd: Path, what: str) -> str:
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=env.tool_env())
    log = cwd / f"{what}.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise env.SetupError(f"{what} failed (exit {p.returncode}, log {log})")
    return p.stdout


def _check_tc(tc: int) -> int:
    if not isinstance(tc, int) or tc < 2 or tc > 4095:
        raise ValueError(f"counter: terminal count tc={tc!r} must be an integer 2..4095")
    return tc


def simulate_rtl(tc: int = TC_DEFAULT, bench_tc: int | None = None, netlist: Path | None = None) -> bool:
    """Run the self-checking bench on the RTL (TC = tc), or on a mapped netlist (gate level,
    synthesised for some TC): bench_tc is the count the bench expects, so a netlist mapped
    for another count must fail."""
    _check_tc(tc)
    with env.build_lock("counter_sim"):      # one bench at a time in build/rtl/sim
        return _simulate_rtl(tc, bench_tc, netlist)


def _simulate_rtl(tc: int, bench_tc: int | None, netlist: Path | None) -> bool:
    bench_tc = tc if bench_tc is None else bench_tc
    out = env.build_dir("rtl", "sim")
    srcs = [str(RTL / "counter_tb.v")]
    defs = [f"-Pcounter_tb.TC={bench_tc}"]
    if netlist is None:
        srcs.insert(0, str(RTL / "counter.v"))   # the bench passes its TC to the RTL
    else:
        defs.append("-DGATE")
        srcs = [str(netlist), str(env.kit_file(f"{STD}/verilog/sg13g2_stdcell.v"))] + srcs
        udp = env.pdk_root() / STD / "verilog" / "sg13g2_udp.v"
        if udp.exists():
            srcs.append(str(udp))
    vvp = out / "tb.vvp"
    _run([env.tool("iverilog"), "-g2012", "-o", str(vvp)] + defs + srcs, out, "iverilog")
    text = _run([env.tool("vvp"), "-n", str(vvp)], out, "vvp")
    return "PASS counter" in text and "FAIL" not in text


def _subckt_ports() -> dict:
    ports = {}
    for line in env.kit_file(f"{STD}/spice/sg13g2_stdcell.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            f = line.split()
            ports[f[1]] = f[2:]
    return ports


_INST = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
_CONN = re.compile(r"\.(\w+)\(([^()]*)\)")


def _net(name: str) -> str:
    name = name.strip().replace("\\", "")
    return re.sub(r"[\[\]]", "_", name).replace(".", "_") or "nc"


def verilog_to_spice(verilog: Path, spice: Path) -> int:
    """Mapped (named-port) Verilog -> `.subckt counter clk rst_n done vdd vss`; returns the cell count."""
    ports = _subckt_ports()
    text = verilog.read_text()
    body = text[text.index(");") + 2:]
    lines = ["* counter mapped to sg13g2_stdcell by Yosys; cells from $PDK_ROOT (not copied)",
             ".subckt counter clk rst_n done vdd vss"]
    count = 0
    for m in _INST.finditer(body):
        cell, inst, conns = m.group(1), m.group(2), m.group(3)
        if cell not in ports:
            raise env.SetupError(f"counter: mapped cell {cell} has no SPICE subcircuit in the kit")
        cmap = {p: _net(n) for p, n in _CONN.findall(conns)}
        nets = []
        for p in ports[cell]:
            if p == "VDD":
                nets.append("vdd")
            elif p == "VSS":
                nets.append("vss")
            else:
                nets.append(cmap.get(p, f"nc_{count}_{p}"))
        lines.append(f"X{_net(inst)} {' '.join(nets)} {cell}")
        count += 1
    # continuous assigns (e.g. an output tied to an internal net)
    for a, b in re.findall(r"assign\s+(\S+)\s*=\s*(\S+);", body):
        raise env.SetupError(f"counter: unsupported assign {a} = {b} in the mapped netlist")
    lines.append(".ends counter")
    env.write_atomic(spice, "\n".join(lines) + "\n")
    return count


def _lock(corner: str, tc: int):
    """One process of the build at a time writes build/rtl/<corner>_tc<tc>/ (the others wait)."""
    return env.build_lock(f"counter_{corner}_tc{tc}")


def synthesize(corner: str = "typ", tc: int = TC_DEFAULT) -> Mapped:
    if corner not in LIBERTY:
        raise ValueError(f"counter: unknown liberty corner '{corner}' (one of {', '.join(LIBERTY)})")
    _check_tc(tc)
    with _lock(corner, tc):
        return _synthesize(corner, tc)


def _synthesize(corner: str, tc: int) -> Mapped:
    lib = env.kit_file(f"{STD}/lib/{LIBERTY[corner]}")
    out = env.build_dir("rtl", f"{corner}_tc{tc}")
    v = out / "counter_mapped.v"
    script = (f"read_verilog {RTL / 'counter.v'}; chparam -set TC {tc} counter; "
              f"synth -top counter -flatten; dfflibmap -liberty {lib}; abc -liberty {lib}; "
              f"opt_clean; setundef -zero; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
              f"splitnets -ports; opt_clean; stat -liberty {lib}; write_verilog -noattr -noexpr {v}")
    log = _run([env.tool("yosys"), "-p", script], out, "yosys")
    m = re.findall(r"Chip area for (?:top )?module '\\?counter':\s*([0-9.]+)", log)
    area = float(m[-1]) if m else float("nan")
    spice = out / "counter.spice"
    cells = verilog_to_spice(v, spice)
    return Mapped(corner, v, spice, cells, area)


def spice_netlist(corner: str = "typ", tc: int = TC_DEFAULT) -> Path:
    """The counter subcircuit for ngspice (synthesised once per corner and count, by one
    process of the build at a time: the others wait and read it)."""
    with _lock(corner, tc):
        p = env.BUILD / "rtl" / f"{corner}_tc{tc}" / "counter.spice"
        if p.exists() and p.stat().st_mtime > (RTL / "counter.v").stat().st_mtime:
            return p
        return _synthesize(corner, tc).spice


def main(argv=None) -> int:
    ok = simulate_rtl()
    print(f"counter RTL bench (TC={TC_DEFAULT}): {'PASS' if ok else 'FAIL'}")
    bad = 0 if ok else 1
    for corner in LIBERTY:
        mp = synthesize(corner)
        g = simulate_rtl(netlist=mp.verilog)
        print(f"counter {corner:4s}: {mp.cells} cells, {mp.area_um2:.1f} um2, gate-level bench "
              f"{'PASS' if g else 'FAIL'}")
        bad += 0 if g else 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
