# Technology table against the kit

import json
import os
import re
from pathlib import Path

import pytest

from jolatch import tech

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


def kit_rules():
    path = KIT / "rule_decks" / "sg13g2_tech_default.json"
    if not path.exists():
        pytest.fail(f"kit rule table not found at {path}; set PDK_ROOT")
    return json.loads(path.read_text())["drc_rules"]


def kit_layers():
    path = KIT / "rule_decks" / "layers_def.drc"
    if not path.exists():
        pytest.fail(f"kit layer definitions not found at {path}; set PDK_ROOT")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+)_(drw|pin|text)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", line)
        if match:
            found[(match[1].lower(), match[2])] = (int(match[3]), int(match[4]))
    return found


def test_rule_values_equal_the_kit():
    rules = kit_rules()
    for name, value in tech.RULES.items():
        key = name.replace(".", "_")
        print(f"rule {name}: {value} against the kit's {rules.get(key)}")
        assert key in rules, f"{name} is not a rule of the kit"
        assert value == pytest.approx(rules[key]), name


def test_layer_numbers_equal_the_kit():
    layers = kit_layers()
    purposes = {"drawing": "drw", "pin": "pin", "text": "text"}
    for key, layer in tech.LAYERS.items():
        if layer.purpose == "boundary":
            continue
        kit_key = (layer.name.lower(), purposes[layer.purpose])
        print(f"layer {key}: {layer.number}/{layer.datatype} against {layers.get(kit_key)}")
        assert layers.get(kit_key) == (layer.number, layer.datatype), key


def test_grid_helpers():
    assert tech.on_grid(0.13)
    assert tech.on_grid(0.005)
    assert not tech.on_grid(0.131)
    assert not tech.on_grid(0.0025)
    assert tech.snap(0.1324) == pytest.approx(0.13)
    assert tech.snap(0.1326) == pytest.approx(0.135)


def test_template_fits_the_site():
    t = tech.TEMPLATE
    assert t.site_width == pytest.approx(0.48)
    assert t.height == pytest.approx(3.78)
    assert t.nmos_top + tech.RULES["NW.d"] <= t.nwell_bottom + 1e-9
    assert t.nwell_bottom + tech.RULES["NW.c"] <= t.pmos_bottom + 1e-9
    for value in (t.nmos_bottom, t.nmos_top, t.pmos_bottom, t.pmos_top, t.nwell_bottom):
        assert tech.on_grid(value)
