"""SG13G2 layer map, read from the kit's own KLayout layer properties (sg13g2.lyp).

Names are `Layer.purpose` as the kit writes them (`Metal1.drawing` -> 8/0,
`Metal1.pin` -> 8/2, `Metal1.text` -> 8/25). laygo2 objects carry layers as
[name, purpose] pairs; `gds_layer(["Metal1", "drawing"])` turns one into (layer, datatype).
"""
from __future__ import annotations

import functools
import re
import xml.etree.ElementTree as ET

from coxpump import env

LYP = "libs.tech/klayout/tech/sg13g2.lyp"
MAP = "libs.tech/klayout/tech/sg13g2.map"


@functools.lru_cache(maxsize=None)
def layer_map() -> dict[str, tuple[int, int]]:
    """{'Metal1.drawing': (8, 0), ...} from sg13g2.lyp."""
    root = ET.parse(env.kit_file(LYP)).getroot()
    out: dict[str, tuple[int, int]] = {}
    for props in root.iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if not name or not src:
            continue
        m = re.match(r"^\s*(\d+)/(\d+)", src)
        if m and "." in name:
            out.setdefault(name.strip(), (int(m.group(1)), int(m.group(2))))
    if "Metal1.drawing" not in out:
        raise env.SetupError(f"kit layer file $PDK_ROOT/ihp-sg13g2/{LYP} has no Metal1.drawing")
    return out


@functools.lru_cache(maxsize=None)
def stream_map() -> dict[str, list[tuple[str, int, int]]]:
    """The .map (EDI stream map): {'Metal1': [('NET,SPNET,PIN,LEFPIN,VIA', 8, 0), ...]}."""
    out: dict[str, list] = {}
    for line in env.kit_file(MAP).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        f = line.split()
        if len(f) == 4 and f[2].isdigit() and f[3].isdigit():
            out.setdefault(f[0], []).append((f[1], int(f[2]), int(f[3])))
    return out


def gds_layer(layer) -> tuple[int, int]:
    """['Metal1', 'drawing'] or 'Metal1.drawing' -> (8, 0); unknown -> ValueError."""
    name = layer if isinstance(layer, str) else f"{layer[0]}.{layer[1]}"
    try:
        return layer_map()[name]
    except KeyError:
        raise ValueError(f"layer '{name}' is not in the kit's layer map ({LYP})") from None


def laygo2_layermap() -> dict[str, dict[str, list[int]]]:
    """The layer map in laygo2's form {name: {purpose: [layer, datatype]}}."""
    out: dict = {}
    for name, (l, d) in layer_map().items():
        base, purpose = name.split(".", 1)
        out.setdefault(base, {})[purpose] = [l, d]
    return out


# Metal stack bottom-up: routing layers and the via below each.
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIA_BELOW = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3",
             "Metal5": "Via4", "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}
