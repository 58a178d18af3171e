import re
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from layout.gds import write_gds
from layout.generate import LAYERS, LayoutError, build
from layout.lef import write_lef
from layout.region import Rect, Region
from layout.stick import StickError, parse
from layout.template import SPEC, Template, TemplateError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STICK = ROOT / "cells" / "stick" / "wddl_and2_1.stick"
NETLIST = ROOT / "cells" / "spice" / "wddl_and2_1.spice"
TEMPLATE = Template()

# row template of sky130_fd_sc_hs, in nm
SITE_WIDTH = 480
HEIGHT = 3330
MAX_SITES = 28
GRID = 5
EDGE = 135
PAIRS = [("A_T", "A_F"), ("B_T", "B_F"), ("X_T", "X_F")]

# dummy_nx ties its gate to VGND with a contact on its site edge, not on an li1 track
TIES = {("VGND", 35)}

# input contacts fed over met1 at the gate column they serve
REMOTE = {("B_T", 21), ("B_F", 25)}


@pytest.fixture(scope="module")
def stick():
    return parse(STICK)


@pytest.fixture(scope="module")
def layout(stick):
    return build(stick, TEMPLATE)


@pytest.fixture(scope="module")
def written(layout, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "wddl_and2_1.gds"
    write_gds(layout, path, TEMPLATE.units)
    library = db.Layout()
    library.read(str(path))
    return library


@pytest.fixture(scope="module")
def lef(layout, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "wddl_and2_1.lef"
    write_lef(layout, subckt_ports(), TEMPLATE, path, "tests/test_generate.py")
    return path.read_text()


def build_case(name, template=TEMPLATE):
    return build(parse(CASES / f"{name}.stick"), template)


def spec_copy(tmp_path, old, new):
    text = SPEC.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sky130hs.toml"
    path.write_text(text.replace(old, new))
    return Template(path)


def column(x):
    offset, pitch = TEMPLATE.track("li1")
    assert (x - offset) * 2 % pitch == 0, f"x = {x} nm lies on no column"
    return (x - offset) * 2 // pitch


def cut_column(cut):
    assert (cut.x0 + cut.x1) % 2 == 0
    return column((cut.x0 + cut.x1) // 2)


def contacts(layout):
    diffusion = layout.region("diff").rects
    on_diffusion, on_poly = [], []
    for (layer, net), region in layout.nets.items():
        if layer == "licon":
            for cut in region.rects:
                over = any(cut.overlaps(d) for d in diffusion)
                (on_diffusion if over else on_poly).append((net, cut_column(cut)))
    return on_diffusion, on_poly


def boxes(written, layer):
    top = written.top_cell()
    region = db.Region(top.begin_shapes_rec(written.layer(*LAYERS[layer]))).merged()
    shapes = set()
    for polygon in region.each():
        box = polygon.bbox()
        shapes.add((box.left, box.bottom, box.right, box.top) if polygon.is_box() else str(polygon))
    return shapes


def subckt_ports():
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", "wddl_and2_1"]:
            return words[2:]
    pytest.fail(f"{NETLIST.relative_to(ROOT)} has no .SUBCKT wddl_and2_1")


def lef_rects(text):
    rects = {}
    section = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            rect = Rect(*(TEMPLATE.dbu(float(word)) for word in words[1:5]))
            rects.setdefault((section, layer), []).append(rect)
    return rects


# contacts on tracks
def test_diffusion_contacts_on_li1_tracks(layout):
    on_diffusion, _ = contacts(layout)
    assert on_diffusion
    assert [(net, c) for net, c in on_diffusion if c % 2] == []


def test_input_poly_contacts_on_li1_tracks(stick, layout):
    _, on_poly = contacts(layout)
    inputs = [pin.name for pin in layout.pins if pin.direction == "INPUT"]
    assert sorted(inputs) == ["A_F", "A_T", "B_F", "B_T"]
    tracks = {pin.name: pin.track for pin in stick.pins}
    for name in inputs:
        columns = [c for net, c in on_poly if net == name]
        assert 2 * tracks[name] in columns, f"{name} has no poly contact on its pin's track"
        assert all(c % 2 == 0 or (name, c) in REMOTE for c in columns), f"{name} contacts on columns {columns}"


def test_only_ties_and_remote_gates_leave_li1_tracks(layout):
    _, on_poly = contacts(layout)
    assert {(net, c) for net, c in on_poly if c % 2} == TIES | REMOTE


# template
def test_diffusion_clear_of_side_edges(layout):
    diffusion = layout.region("diff").rects
    assert min(r.x0 for r in diffusion) >= EDGE
    assert max(r.x1 for r in diffusion) <= layout.width - EDGE


def test_template_bands_exact(written, layout):
    width = layout.width
    assert boxes(written, "nwell") == {(-190, 1660, width + 190, 3520)}
    assert boxes(written, "nsdm") == {(0, -190, width, 1660)}
    assert boxes(written, "psdm") == {(0, 1660, width, 3520)}
    assert boxes(written, "areaid") == {(0, 0, width, HEIGHT)}
    assert boxes(written, "boundary") == {(0, 0, width, HEIGHT)}


def test_rails_full_width(written, layout):
    width = layout.width
    assert layout.nets[("met1", "VGND")].merged() == [Rect(0, -245, width, 245)]
    assert layout.nets[("met1", "VPWR")].merged() == [Rect(0, 3085, width, 3575)]
    assert {(0, -245, width, 245), (0, 3085, width, 3575)} <= boxes(written, "met1")


def test_gds_vertices_on_grid(written):
    assert written.dbu == pytest.approx(0.001)
    top = written.top_cell()
    points = [point
              for index in written.layer_indexes()
              for shape in top.shapes(index).each() if not shape.is_text()
              for point in shape.polygon.each_point_hull()]
    assert points
    assert all(type(p.x) is int and type(p.y) is int for p in points)
    assert [(p.x, p.y) for p in points if p.x % GRID or p.y % GRID] == []


@pytest.mark.parametrize("true, false", PAIRS)
def test_false_pin_one_track_right_of_true(layout, true, false):
    pins = {pin.name: pin.rect for pin in layout.pins}
    t = pins[true]
    assert pins[false] == Rect(t.x0 + SITE_WIDTH, t.y0, t.x1 + SITE_WIDTH, t.y1)


def test_width_within_max_sites(stick, layout):
    assert layout.width == stick.sites * SITE_WIDTH
    assert stick.sites <= MAX_SITES


# generator limits
def test_max_sites_passes():
    assert build_case("sites_28").width == MAX_SITES * SITE_WIDTH


def test_one_site_over_fails():
    with pytest.raises(LayoutError, match="29 sites"):
        build_case("sites_29")


def li1_offset(tmp_path, offset):
    # a strip end reaches 0.125 past its contact centre, so on the stock tracks an end sits
    # 0.115 or 0.355 from a side edge and never 0.135; the copy moves the li1 tracks instead
    return spec_copy(tmp_path, 'direction = "vertical"\noffset = 0.24\n',
                     f'direction = "vertical"\noffset = {offset}\n')


def test_diffusion_at_edge_limit_passes(tmp_path):
    layout = build_case("diffusion_edge", li1_offset(tmp_path, 0.26))
    assert min(r.x0 for r in layout.region("diff").rects) == EDGE


def test_diffusion_past_edge_limit_fails(tmp_path):
    with pytest.raises(LayoutError, match=":4: diffusion closer to a side edge"):
        build_case("diffusion_edge", li1_offset(tmp_path, 0.255))


def test_npc_at_bottom_limit_passes():
    layout = build_case("npc_bottom_135")
    assert min(r.y0 for r in layout.region("npc").rects) == 135


def test_npc_past_bottom_limit_fails():
    with pytest.raises(LayoutError, match="npc closer than 0.135 um"):
        build_case("npc_bottom_130")


def test_via_inside_li1_passes():
    layout = build_case("via_inside_li1")
    assert layout.nets[("mcon", "Y")].rects


def test_via_outside_li1_fails():
    with pytest.raises(LayoutError, match=":6: via of Y does not sit inside"):
        build_case("via_outside_li1")


def test_missing_spec_fails(tmp_path):
    with pytest.raises(TemplateError):
        Template(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new", [
    pytest.param("[site]\n", "[site\n", id="broken table"),
    pytest.param("width = 0.48\n", "width = 0.4801\n", id="off the database unit"),
])
def test_garbled_spec_fails(tmp_path, old, new):
    with pytest.raises(TemplateError):
        spec_copy(tmp_path, old, new)


# lef
def test_lef_pins_follow_subckt_ports(lef):
    assert re.findall(r"^  PIN (\S+)$", lef, re.M) == subckt_ports()


@pytest.mark.parametrize("statement", ["CLASS CORE ;", "SITE unit ;", "SYMMETRY X Y ;"])
def test_lef_macro_statement(lef, statement):
    assert f"  {statement}" in lef.splitlines()


@pytest.mark.parametrize("name, use", [("VPB", "POWER"), ("VNB", "GROUND")])
def test_lef_body_pin_has_use_and_no_port(lef, name, use):
    block = lef.split(f"  PIN {name}\n", 1)[1].split(f"  END {name}\n", 1)[0]
    assert f"USE {use} ;" in block
    assert "PORT" not in block


def test_lef_obs_holds_li1_outside_pins(lef, layout):
    rects = lef_rects(lef)
    pins = Region(r for (section, layer), found in rects.items()
                  if section != "OBS" and layer == "li1" for r in found)
    obs = Region(rects[("OBS", "li1")])
    li1 = layout.region("li1")
    assert li1.minus(pins).minus(obs).merged() == []
    assert obs.minus(li1).merged() == []


def test_spec_without_site_fails(tmp_path):
    text = (ROOT / "spec" / "sky130hs.toml").read_text()
    start = text.index("[site]")
    end = text.index("[tracks.li1]")
    spec = tmp_path / "nosite.toml"
    spec.write_text(text[:start] + text[end:])
    with pytest.raises(TemplateError, match="site"):
        Template(spec)


def test_spec_without_rule_fails_at_build(tmp_path):
    text = (ROOT / "spec" / "sky130hs.toml").read_text()
    spec = tmp_path / "norule.toml"
    spec.write_text(text.replace("poly_endcap = 0.13\n", ""))
    with pytest.raises(TemplateError, match="poly_endcap"):
        build(parse(ROOT / "cells" / "stick" / "wddl_and2_1.stick"), Template(spec))


def test_least_device_width_passes():
    layout = build_case("least_diffusion")
    assert layout.region("diff").bbox().y1 - layout.region("diff").bbox().y0 == 420


def test_device_under_least_width_fails():
    with pytest.raises(LayoutError, match=r"narrow_diffusion.stick:4:.*least device width"):
        build_case("narrow_diffusion")


def test_bare_column_between_nets_fails():
    with pytest.raises(LayoutError, match=r":4: column 3 has no gate between VGND and Y"):
        build_case("no_gate_between_nets")


def test_pin_off_free_tracks_fails():
    with pytest.raises(LayoutError, match=r":5: pin Y spans met1 tracks outside the free ones"):
        build_case("pin_off_free_tracks")


def test_pin_on_one_track_fails():
    with pytest.raises(StickError, match=r"pin_one_track.stick:4: a pin spans two met1 tracks"):
        parse(CASES / "pin_one_track.stick")


def test_port_without_pin_fails(layout, tmp_path):
    with pytest.raises(LayoutError, match="port C_T of the schematic has no pin"):
        write_lef(layout, subckt_ports()[:6] + ["C_T"] + subckt_ports()[6:], TEMPLATE,
                  tmp_path / "extra_port.lef", "tests/test_generate.py")


def test_pin_without_port_fails(layout, tmp_path):
    ports = [p for p in subckt_ports() if p != "B_F"]
    with pytest.raises(LayoutError, match="pins B_F are not ports of the schematic"):
        write_lef(layout, ports, TEMPLATE, tmp_path / "missing_port.lef", "tests/test_generate.py")


def test_written_cover_is_each_layer_exactly(layout):
    for name, region in layout.shapes.items():
        cover = Region(region.cover())
        assert not cover.minus(region), name
        assert not region.minus(cover), name


def test_cover_of_an_l_shape():
    shape = Region([Rect(0, 0, 100, 20), Rect(0, 0, 20, 100)])
    assert shape.cover() == [Rect(0, 0, 100, 20), Rect(0, 20, 20, 100)]


def test_npc_in_side_band_runs_to_the_edge():
    npc = build_case("npc_side_band").region("npc").merged()
    assert npc == [Rect(0, 1200, 425, 1700)]


def test_npc_near_side_edge_outside_band_fails():
    with pytest.raises(LayoutError, match="npc near a side edge outside the band"):
        build_case("npc_side_outside_band")


def test_npc_at_top_limit_passes():
    assert build_case("npc_top_135").region("npc").bbox().y1 == HEIGHT - 135


def test_npc_past_top_limit_fails():
    with pytest.raises(LayoutError, match="npc closer than 0.135 um to a rail edge"):
        build_case("npc_top_130")


def test_shape_off_grid_fails():
    with pytest.raises(LayoutError, match="off the 5 unit grid"):
        build_case("off_grid_strip")


def test_value_off_database_unit_fails():
    with pytest.raises(LayoutError, match=r"off_database_unit.stick:3: 0.5955 is off the database grid"):
        build_case("off_database_unit")


def test_uncontacted_strip_end_fails():
    with pytest.raises(LayoutError, match=r":3: strip end at column 4 has no contact"):
        build_case("uncontacted_end")


def test_contact_range_outside_diffusion_fails():
    with pytest.raises(LayoutError, match=r":4: contact range reaches past"):
        build_case("contact_outside_diffusion")


def test_contact_range_without_room_fails(tmp_path):
    with pytest.raises(LayoutError, match=r":3: no room for a contact at column 4"):
        build_case("contact_no_room")
    fits = tmp_path / "contact_room.stick"
    fits.write_text((CASES / "contact_no_room.stick").read_text().replace("0.70 0.86", "0.70 0.87"))
    assert build(parse(fits), TEMPLATE).region("licon")


def test_notch_fill_that_adds_a_gate_fails():
    with pytest.raises(LayoutError, match="filling a poly notch would add a gate"):
        build_case("notch_adds_gate")


def test_pin_pad_with_room_passes():
    assert [p.name for p in build_case("pin_pad_room").pins if p.layer == "li1"] == ["Y"]


def test_pin_pad_without_room_fails():
    with pytest.raises(LayoutError, match=r":9: pin Y has no room for an L1M1_PR pad on met1 track 3"):
        build_case("pin_no_pad_room")


def test_labels_on_grid(layout):
    assert all(label.x % GRID == 0 and label.y % GRID == 0 for label in layout.labels)


def test_lef_size_is_the_cell_box(layout, lef):
    assert f"SIZE {layout.width / 1000:.3f} BY {HEIGHT / 1000:.3f} ;" in lef
    assert (layout.width, layout.height) == (22 * SITE_WIDTH, HEIGHT)


# joined strips
STEPS = ["joined_bottom_step", "joined_top_step", "joined_nested", "joined_staggered"]


def drawn(layout, layer, tmp_path):
    path = tmp_path / f"{layout.name}.gds"
    if not path.exists():
        write_gds(layout, path, TEMPLATE.units)
    library = db.Layout()
    library.read(str(path))
    return db.Region(library.top_cell().begin_shapes_rec(library.layer(*LAYERS[layer]))).merged()


def jogs(diffusion):
    # vertical edges short of the outer ends are the steps
    found = []
    for polygon in diffusion.each():
        box = polygon.bbox()
        found += [e for e in polygon.each_edge() if e.dx() == 0 and box.left < e.p1.x < box.right]
    return found


def jog_spacing(layout, tmp_path):
    poly = drawn(layout, "poly", tmp_path).edges()
    rule = TEMPLATE.rule("poly_diffusion_space")
    spacing = []
    for jog in jogs(drawn(layout, "diff", tmp_path)):
        assert db.Edges([jog]).separation_check(poly, rule, False, db.Metrics.Euclidian).is_empty()
        near = db.Edges([jog]).separation_check(poly, 2 * rule, False, db.Metrics.Euclidian)
        spacing.append(min(pair.distance() for pair in near.each()))
    return spacing


@pytest.mark.parametrize("case", STEPS)
def test_joined_diffusion_is_one_polygon(case, tmp_path):
    diffusion = drawn(build_case(case), "diff", tmp_path)
    assert diffusion.count() == 1
    assert jogs(diffusion)


@pytest.mark.parametrize("case", STEPS)
def test_joined_node_contacted_once(case):
    stick = parse(CASES / f"{case}.stick")
    layout = build(stick, TEMPLATE)
    cuts = [cut for (layer, net), region in layout.nets.items() if layer == "licon"
            for cut in region.rects if cut_column(cut) == 4]
    assert cuts
    assert not any(a.overlaps(b) for a, b in combinations(cuts, 2))
    end = TEMPLATE.rule("licon_diffusion_end")
    for strip in stick.strips:
        low, high = TEMPLATE.dbu(strip.bottom) + end, TEMPLATE.dbu(strip.top) - end
        assert all(low <= cut.y0 and cut.y1 <= high for cut in cuts)


@pytest.mark.parametrize("case", STEPS + ["step_poly"])
def test_step_at_poly_spacing_passes(case, tmp_path):
    spacing = jog_spacing(build_case(case), tmp_path)
    assert spacing and set(spacing) == {TEMPLATE.rule("poly_diffusion_space")}


@pytest.mark.parametrize("case", STEPS)
def test_joined_diffusion_keeps_drawn_rules(case, tmp_path):
    layout = build_case(case)
    diffusion = drawn(layout, "diff", tmp_path)
    assert diffusion.width_check(TEMPLATE.rule("diffusion_width")).is_empty()
    assert diffusion.space_check(TEMPLATE.rule("diffusion_space")).is_empty()
    side, end = TEMPLATE.rule("licon_diffusion_enclosure"), TEMPLATE.rule("licon_diffusion_end")
    for cut in drawn(layout, "licon", tmp_path).each():
        assert (db.Region(cut.bbox().enlarged(side, end)) - diffusion).is_empty()
    implant = TEMPLATE.rule("implant_enclosure")
    for layer in ("nsdm", "psdm"):
        region = drawn(layout, layer, tmp_path)
        assert (diffusion.interacting(region).sized(implant) - region).is_empty()


def test_level_join_draws_one_strip(tmp_path):
    whole = tmp_path / "joined_level.stick"
    whole.write_text("cell joined_level 5\n\ndiff p 1.84 2.40 2 : Y A VPWR B Z\n")
    joined, single = build_case("joined_level"), build(parse(whole), TEMPLATE)
    assert joined.shapes.keys() == single.shapes.keys()
    for layer in joined.shapes:
        assert joined.region(layer).merged() == single.region(layer).merged(), layer


def test_poly_under_spacing_from_step_fails(tmp_path):
    close = tmp_path / "step_poly.stick"
    close.write_text((CASES / "step_poly.stick").read_text().replace("3.11", "3.109"))
    with pytest.raises(LayoutError, match=r":5: step at column 4 is 0.074 um from poly, under the 0.075 um"):
        build(parse(close), TEMPLATE)


@pytest.mark.parametrize("rule, at, over", [
    pytest.param("diffusion_extension", "0.255", "0.256", id="diffusion past the gate"),
    pytest.param("poly_diffusion_space", "0.08", "0.081", id="field poly spacing"),
])
def test_step_without_room_between_gates_fails(tmp_path, rule, at, over):
    # on the stock rules a step has 5 nm to spare between the two gates, so the limit
    # is found with the rules raised in a copy of the specification
    value = {"diffusion_extension": "0.25", "poly_diffusion_space": "0.075"}[rule]
    (tmp_path / "at").mkdir()
    (tmp_path / "over").mkdir()
    fits = build_case("joined_bottom_step", spec_copy(tmp_path / "at", f"{rule} = {value}\n", f"{rule} = {at}\n"))
    assert drawn(fits, "diff", tmp_path).count() == 1
    with pytest.raises(LayoutError, match=r":5: step at column 4 is too close to the gate at column 5"):
        build_case("joined_bottom_step", spec_copy(tmp_path / "over", f"{rule} = {value}\n", f"{rule} = {over}\n"))


@pytest.mark.parametrize("case, message", [
    pytest.param("joined_other_kind", "p strip meets the n strip ending at column 4", id="other kind"),
    pytest.param("joined_nets_differ", "joined node at column 4 is VPWR in one strip and Z", id="nets differ"),
    pytest.param("joined_no_contact", "joined node at column 4 has no contact", id="no contact"),
])
def test_faulty_join_fails(case, message):
    with pytest.raises(LayoutError, match=rf"{case}.stick:4: {message}"):
        build_case(case)
