"""Design rule constant tests."""
import re
from pathlib import Path

import pytest

from rekeep.layout import rules

# values read from "SkyWater SKY130 Process Design Rules", section "Periphery Rules":
# (rule name, constant, value in um or um2)
MANUAL = [
    ("li.1", "LI_W", 0.17),
    ("licon.1", "LICON_W", 0.17),
    ("m1.2", "M1_S", 0.14),
    ("via.5a", "M1_ENC_VIA_2", 0.085),
    ("poly.8", "POLY_EXT_DIFF", 0.13),
    ("difftap.8", "NWELL_ENC_PDIFF", 0.18),
    ("m2.6", "M2_AREA", 0.0676),
]
SOURCE = Path(rules.__file__).read_text()


@pytest.mark.parametrize("rule,const,value", MANUAL, ids=[m[0] for m in MANUAL])
def test_rule_value_is_the_manuals(rule, const, value):
    assert getattr(rules, const) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("rule,const,value", MANUAL, ids=[m[0] for m in MANUAL])
def test_rule_constant_names_its_rule(rule, const, value):
    line = re.search(rf"^{const}\s*=.*#\s*{re.escape(rule)}\b", SOURCE, re.M)
    assert line, f"rules.py: {const} does not name rule {rule}"


@pytest.mark.parametrize("value,on", [(0.005, True), (0.0025, False), (0.0075, False),
                                      (2.72, True), (-0.19, True)])
def test_on_grid_just_past_its_limit(value, on):
    assert rules.on_grid(value) is on
