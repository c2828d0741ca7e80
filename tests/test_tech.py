"""SG13G2 tech package: layer map from the kit, rules, grids, PCell templates, GDS writing,
generator input checks. Fast (no DRC/LVS)."""
import hashlib

import numpy as np
import pytest

from coxpump import env, layout
from coxpump.tech import gds, grids, layers, pcell, rules
from coxpump.tech import templates as T


def test_layer_map_read_from_kit():
    m = layers.layer_map()
    assert m["Metal1.drawing"] == (8, 0)
    assert m["Metal1.pin"] == (8, 2)
    assert m["Metal1.text"] == (8, 25)
    assert m["Metal2.text"] == (10, 25)
    assert m["GatPoly.drawing"] == (5, 0)
    assert m["TopMetal2.drawing"] == (134, 0)
    assert len(m) > 100                     # the whole kit map, not a retyped subset
    assert ("NET,SPNET,PIN,LEFPIN,VIA", 8, 0) in layers.stream_map()["Metal1"]
    with pytest.raises(ValueError, match="Metal9"):
        layers.gds_layer(["Metal9", "drawing"])


def test_rules_and_grid_derivation():
    assert rules.rule("grid") == 0.005
    assert rules.nm("M1_b") == 180 and rules.nm("V1_a") == 190
    d = grids.derivation()
    for k in ("m1", "m2", "m3"):
        assert d[f"{k}_pitch"] >= d[f"{k}_pitch_min"]
    assert d["m1_pitch_min"] == 190 + 2 * 10 + 180
    assert d["place_x"] % rules.GRID_NM == 0 and d["place_y"] % rules.GRID_NM == 0
    with pytest.raises(ValueError, match="XX_z"):
        rules.rule("XX_z")


def test_via_pads_meet_enclosure():
    via, m1, m2 = T.via_rects(0, 0)
    w = lambda r: (r.xy[1] - r.xy[0])          # noqa: E731
    assert tuple(w(via)) == (190, 190)
    assert w(m1)[0] - 190 >= 2 * rules.nm("V1_c") and w(m1)[1] - 190 >= 2 * rules.nm("V1_c1")
    assert w(m2)[0] >= rules.nm("Mn_a") and w(m2)[1] - 190 >= 2 * rules.nm("Mn_c1")


def test_routing_grid_routes_with_vias():
    g = grids.routing_grid("m2m1")
    objs = g.route(mn=[[0, 0], [0, 3]], via_tag=[True, True])
    assert len(objs) == 3
    assert tuple(g.mn([960, 840])) == (2, 2)


def test_device_template_pins_from_geometry():
    t = T.device("nmos", w="1u", l="0.13u", ng="2")
    pins = t.pins()
    assert sorted(pins) == ["g0", "g1", "sd0", "sd1", "sd2"]
    # contact column pitch l + 0.38 um (the toolchain notes)
    assert pins["sd1"].xy[0][0] - pins["sd0"].xy[0][0] == 510
    assert pins["g0"].layer[0] == "GatPoly"
    bb = t.bbox()
    assert bb[1][0] - bb[0][0] == 1320


def test_tie_tap_has_no_device_label():
    ly, c = pcell.load("ptap1", {"w": "1u", "l": "0.36u"}, tie=True)
    texts = [s for li in ly.layer_indexes() for s in c.shapes(li).each() if s.is_text()]
    assert texts == []
    ly, c = pcell.load("ptap1", {"w": "1u", "l": "0.36u"})
    assert any(s.text_string == "sub!" for li in ly.layer_indexes() for s in c.shapes(li).each() if s.is_text())


def _sha(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()


def test_gds_byte_identical(tmp_path):
    a = layout.write("inverter_driver", {"strength": 2}, tmp_path / "a.gds")
    b = layout.write("inverter_driver", {"strength": 2}, tmp_path / "b.gds")
    assert _sha(a) == _sha(b)
    c = layout.write("inverter_driver", {"strength": 3}, tmp_path / "c.gds")
    assert _sha(a) != _sha(c)


def test_port_labels_on_metal_text_purpose(tmp_path):
    import klayout.db as db
    p = layout.write("inverter_driver", {}, tmp_path / "i.gds")
    ly = db.Layout()
    ly.read(str(p))
    labels = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in ly.top_cell().shapes(li).each():
            if s.is_text():
                labels[s.text_string] = (info.layer, info.datatype)
    assert labels == {"in": (8, 25), "out": (10, 25), "vdd": (8, 25), "vss": (8, 25)}


@pytest.mark.parametrize("params, word", [
    ({"wn_um": 0.5023}, "off the 5 nm"),
    ({"wn_um": 0.3}, "below the minimum"),
    ({"l_um": 0.1}, "l_um"),
    ({"fingers": 0}, "below 1"),
    ({"fingers": 1.5}, "whole number"),
    ({"colour": 3}, "unknown parameter 'colour'"),
])
def test_bad_input_one_line_error(params, word):
    with pytest.raises(ValueError, match=word) as e:
        layout.build("inverter_driver", params)
    assert "\n" not in str(e.value)


def test_cli_bad_input(capsys):
    assert layout.main(["inverter_driver", "--param", "wn_um=0.1"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("error:") and "wn_um" in err and "\n" not in err
    assert layout.main(["no_such_cell"]) == 2
    assert "no generator" in capsys.readouterr().err
    assert layout.main(["inverter_driver", "--param", "size=3"]) == 2
    assert "unknown parameter 'size'" in capsys.readouterr().err


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(env.SetupError, match="PDK_ROOT is not set"):
        env.pdk_root()


def test_wrong_kit(monkeypatch, tmp_path):
    """A PDK_ROOT that holds another kit (the made-up 'nokit') is one line naming ours; a
    PDK variable naming another kit never reaches the tools (ngspice and xschem read it)."""
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(env.SetupError, match=f"PDK_ROOT={tmp_path} has no ihp-sg13g2 folder"):
        env.pdk_root()
    monkeypatch.undo()
    monkeypatch.setenv("PDK", "nokit")
    assert env.tool_env()["PDK"] == "ihp-sg13g2"


def test_other_device_templates():
    c = T.device("cmim", w="7u", l="7u")
    assert sorted(c.pins()) == ["bot", "top"] and c.pins()["top"].layer[0] == "TopMetal1"
    r = T.device("rppd", w="0.5u", l="2u")
    a, b = r.pins()["a"].xy, r.pins()["b"].xy
    assert b[0][1] - a[1][1] >= 2000          # the two heads lie beyond the 2 um body
    assert T.device("isolbox").cellname == "isolbox_default"


def test_gds_identical_across_processes(tmp_path):
    import subprocess
    import sys
    a = layout.write("inverter_driver", {"strength": 2}, tmp_path / "a.gds")
    r = subprocess.run([sys.executable, "-m", "coxpump.layout", "inverter_driver", "--param", "strength=2",
                        "-o", str(tmp_path / "b.gds")], capture_output=True, text=True, cwd=env.REPO)
    assert r.returncode == 0, r.stderr
    assert _sha(a) == _sha(tmp_path / "b.gds")
