"""Device-voltage table of the planned charge-pump topology against the kit's limits.

Planned topology (the pump helpers build to it; docs/milestone1.md has the picture):

* Four dual-branch cross-coupled stages k = 1..4 between nodes n(k-1) and n(k),
  n0 = vdd, n4 = vout. Stage NMOS in an isolated p-well (isolbox) tied to its source
  n(k-1), isolation n-ring/nBuLay tied to n(k); stage PMOS n-well tied to its source n(k).
  Each device sees at most one clock amplitude Vck between any two terminals.
* Stage bypass at the INPUT side: Ma (PMOS, vdd -> n2, n-well at n2) is on in STG_En=0,
  so stages 1-2 idle (their clocks gated) and stages 3-4 pump from n2 = VDD. Ma's gate
  g_a is driven by a small thick-oxide inverter supplied from n2: Mb (PMOS, source and
  n-well at n2) and Mc (NMOS, source at ground), both gates on not(STG_En) (0/VDD).
  STG_En=0: Mc on, g_a = 0, Ma on; Mb has Vgs = VDD - n2 = 0, off.
  STG_En=1: Mb on, g_a = n2, Ma off; n2 then pumps up to VDD + 2 Vck = 2*VDD = 2.64 V,
  which Mb's gate oxide (gate at 0) and Mc's drain (at g_a) see: both are sg13_hv.
  A gate of Mb tied to VDD instead would deadlock the change 00 -> 11 (Ma stays on and
  holds n2 at VDD, so Mb never turns on). Bypassing at the output side would put 3*VDD
  on the bypass device's gate oxide (over even the hv 3.3 V rating) unless driven by a
  high-side level shifter.
* Clock-gating NANDs, drivers (supplied by the reducer, Vck = VDD or VDD/2), the reducer
  (CKAR) and the counter stay between 0 and VDD.

Node voltages are ideal (VCE = 100 %), the worst case for stress. State "10" (4 stages
at full clock, 5*VDD) is phase 2 and not allowed: its rows are listed, flagged.
"""
from __future__ import annotations

from dataclasses import dataclass, asdict

def _limits() -> dict:
    """The kit limits (V) from spec/coxpump.yaml kit_limits (the sources are there)."""
    import yaml
    from coxpump import env
    kl = yaml.safe_load(env.SPEC_YAML.read_text())["kit_limits"]
    return {"lv": {k: float(kl[f"lv_{k if k != 'vgd' else 'vgs'}"]["value"]) for k in ("vgs", "vds", "vgb", "vgd")},
            "hv": {k: float(kl[f"hv_{k if k != 'vgd' else 'vgs'}"]["value"]) for k in ("vgs", "vds", "vgb", "vgd")},
            "well_sub": float(kl["well_sub"]["value"]), "mim": float(kl["mim"]["value"])}


LIMITS = _limits()   # V; Vgd is rated as Vgs (the same oxide)
USED_STATES = ("00", "01", "11")
ALL_STATES = ("00", "01", "10", "11")


@dataclass
class DeviceStress:
    device: str
    model: str
    state: str
    vgs: float
    vds: float
    vgb: float
    vgd: float
    well_sub: float
    note: str = ""

    @property
    def kind(self) -> str:
        if self.model == "cap_cmim":
            return "mim"
        return "hv" if "_hv_" in self.model else "lv"

    def margins(self) -> dict:
        """Limit minus worst voltage (V) for every rated quantity; negative = exceeded."""
        if self.kind == "mim":
            return {"vds": LIMITS["mim"] - self.vds, "well_sub": LIMITS["well_sub"] - self.well_sub}
        lim = LIMITS[self.kind]
        m = {q: lim[q] - getattr(self, q) for q in ("vgs", "vds", "vgb", "vgd")}
        m["well_sub"] = LIMITS["well_sub"] - self.well_sub
        return m

    @property
    def margin(self) -> float:
        return min(self.margins().values())

    def as_dict(self) -> dict:
        d = asdict(self)
        d["margin"] = round(self.margin, 3)
        for k in ("vgs", "vds", "vgb", "vgd", "well_sub"):
            d[k] = round(d[k], 3)
        return d


def nodes(state: str, vdd_v: float) -> dict:
    """Ideal node voltages of the planned topology in a state 'SC' (STG_En, CKAR_En)."""
    if state not in ALL_STATES:
        raise ValueError(f"state must be one of {', '.join(ALL_STATES)} (got {state!r})")
    if not vdd_v > 0:
        raise ValueError(f"vdd_v must be > 0 (got {vdd_v!r})")
    stg, ckar = state[0] == "1", state[1] == "1"
    vck = vdd_v / 2 if ckar else vdd_v
    n = [vdd_v] * 5
    if stg:
        for k in range(1, 5):
            n[k] = vdd_v + k * vck
    else:
        n[1] = n[2] = vdd_v            # stages 1-2 idle, Ma shorts vdd to n2
        n[3] = vdd_v + vck
        n[4] = vdd_v + 2 * vck
    active = [False, stg, stg, True, True]
    return {"vck": vck, "n": n, "active": active, "g_a": n[2] if stg else 0.0}


def table(vdd_v: float = 1.32, states=ALL_STATES, sizes: dict | None = None) -> list[DeviceStress]:
    sizes = sizes or {}

    def model(key, default):
        return sizes.get(key, {}).get("model", default)

    out: list[DeviceStress] = []
    for st in states:
        s = nodes(st, vdd_v)
        vck, n = s["vck"], s["n"]
        for k in range(1, 5):
            swing = vck if s["active"][k] else 0.0
            note = "" if s["active"][k] else "idle (clock gated)"
            # NMOS: source/bulk n(k-1), drain/gate = flying nodes in [n(k-1), n(k-1)+swing]
            out.append(DeviceStress(f"stage{k}_nmos", model("stage_nmos", "sg13_lv_nmos"), st,
                                    swing, swing, swing, swing, n[k], note + " p-well at n(k-1), nBuLay at n(k)"))
            out.append(DeviceStress(f"stage{k}_pmos", model("stage_pmos", "sg13_lv_pmos"), st,
                                    swing, swing, swing, swing, n[k], note + " n-well at n(k)"))
            out.append(DeviceStress(f"stage{k}_cap", "cap_cmim", st, 0.0, n[k - 1] + swing, 0.0, 0.0,
                                    vck, "top plate to driven bottom plate; bottom plate to substrate"))
        stg = st[0] == "1"
        n2, g_a = n[2], s["g_a"]
        if not stg:
            out.append(DeviceStress("Ma_bypass", model("bypass_ma", "sg13_lv_pmos"), st,
                                    vdd_v, 0.0, vdd_v, vdd_v, n2, "on: gate 0, source/drain VDD"))
            out.append(DeviceStress("Mb_gate_pullup", model("bypass_gate_pullup_mb", "sg13_hv_pmos"), st,
                                    0.0, n2 - g_a, 0.0, vdd_v - g_a, n2, "off: gate VDD = source n2"))
            out.append(DeviceStress("Mc_gate_pulldown", model("bypass_gate_pulldown_mc", "sg13_hv_nmos"), st,
                                    vdd_v, 0.0, vdd_v, vdd_v, 0.0, "on: pulls g_a to 0"))
        else:
            out.append(DeviceStress("Ma_bypass", model("bypass_ma", "sg13_lv_pmos"), st,
                                    0.0, n2 - vdd_v, 0.0, n2 - vdd_v, n2, "off: gate = source = n2, drain VDD"))
            out.append(DeviceStress("Mb_gate_pullup", model("bypass_gate_pullup_mb", "sg13_hv_pmos"), st,
                                    n2, 0.0, n2, n2, n2, "on: gate 0, holds g_a = n2"))
            out.append(DeviceStress("Mc_gate_pulldown", model("bypass_gate_pulldown_mc", "sg13_hv_nmos"), st,
                                    0.0, g_a, 0.0, g_a, 0.0, "off: drain at g_a = n2"))
        for name, mdl, note in (("driver_nmos", model("driver_nmos", "sg13_lv_nmos"), "supply Vck, input VDD swing"),
                                ("driver_pmos", model("driver_pmos", "sg13_lv_pmos"), "n-well at Vck, input VDD swing"),
                                ("clock_gate_nand", "sg13_lv_nmos", "sg13g2 std cell at VDD"),
                                ("reducer_switches", "sg13_lv_nmos", "terminals in {0, Vck, VDD}"),
                                ("counter", "sg13_lv_nmos", "sg13g2 std cells at VDD")):
            out.append(DeviceStress(name, mdl, st, vdd_v, vdd_v, vdd_v, vdd_v, vdd_v, note))
        out.append(DeviceStress("reducer_cap", "cap_cmim", st, 0.0, vdd_v, 0.0, 0.0, vdd_v, "plates in [0, VDD]"))
    return out


def worst(rows: list[DeviceStress], states=USED_STATES) -> DeviceStress:
    return min((r for r in rows if r.state in states), key=lambda r: r.margin)


def exceeded(rows: list[DeviceStress], states=USED_STATES) -> list[DeviceStress]:
    return [r for r in rows if r.state in states and r.margin < 0]


def hv_required(vdd_v: float = 1.32) -> list[str]:
    """Devices that exceed the lv limits in a used state if built as lv: they must be hv."""
    lv_sizes = {"bypass_gate_pulldown_mc": {"model": "sg13_lv_nmos"},
                "bypass_gate_pullup_mb": {"model": "sg13_lv_pmos"}}
    rows = table(vdd_v, USED_STATES, lv_sizes)
    return sorted({r.device for r in rows if r.margin < 0})


def summary(rows: list[DeviceStress]) -> list[dict]:
    """Per device and state, the worst voltages: the machine-readable table of the yaml."""
    return [r.as_dict() for r in rows]
