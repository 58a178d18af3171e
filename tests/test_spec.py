import os
import re
from pathlib import Path

import pytest

from layout.template import Template

TEMPLATE = Template()
SITE = "unit"
AXIS = {"vertical": "x", "horizontal": "y"}


def platform_text(name):
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set; point it at the flow directory of OpenROAD-flow-scripts")
    path = Path(home) / "platforms" / TEMPLATE.spec["platform"]["name"] / name
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path.read_text()


def technology_lef():
    return platform_text(TEMPLATE.spec["platform"]["technology_lef"])


def make_tracks(layer):
    for line in platform_text("make_tracks.tcl").splitlines():
        words = line.split()
        if words[:2] == ["make_tracks", layer]:
            return dict(zip(words[2::2], words[3::2]))
    pytest.fail(f"make_tracks.tcl has no tracks for {layer}")


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_tracks_match_make_tracks(layer):
    axis = AXIS[TEMPLATE.spec["tracks"][layer]["direction"]]
    options = make_tracks(layer)
    platform = (TEMPLATE.dbu(float(options[f"-{axis}_offset"])),
                TEMPLATE.dbu(float(options[f"-{axis}_pitch"])))
    assert TEMPLATE.track(layer) == platform


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_track_direction_matches_technology_lef(layer):
    match = re.search(rf"^LAYER {layer}\s*$.*?^\s*DIRECTION (\w+) ;", technology_lef(), re.M | re.S)
    assert match, f"no DIRECTION for LAYER {layer}"
    assert match.group(1).lower() == TEMPLATE.spec["tracks"][layer]["direction"]


def test_site_matches_technology_lef():
    assert TEMPLATE.site_name == SITE
    match = re.search(rf"^SITE {SITE}\s*$(.*?)^END {SITE}\b", technology_lef(), re.M | re.S)
    assert match, f"no SITE {SITE}"
    size = re.search(r"SIZE (\S+) BY (\S+) ;", match.group(1))
    assert size, f"SITE {SITE} has no SIZE"
    width, height = (TEMPLATE.dbu(float(value)) for value in size.groups())
    assert (width, height) == (TEMPLATE.site_width, TEMPLATE.height)
