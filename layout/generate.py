import math
from dataclasses import dataclass, field

from .region import Rect, Region
from .template import TemplateError

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "areaid": (81, 4), "boundary": (236, 0),
    "li1_pin": (67, 16), "met1_pin": (68, 16),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}
RAIL = {"n": "VGND", "p": "VPWR"}


class LayoutError(Exception):
    pass


@dataclass
class Label:
    text: str
    layer: str
    x: int
    y: int


@dataclass
class PinShape:
    name: str
    direction: str
    layer: str
    rect: Rect
    use: str = "SIGNAL"


@dataclass
class Join:
    column: int
    left: object
    right: object
    bottom: int
    top: int


@dataclass
class Step:
    line: int
    column: int
    x: int
    bottom: int
    top: int


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def add(self, layer, rect, net=None):
        self.shapes.setdefault(layer, Region()).add(rect)
        if net is not None:
            self.nets.setdefault((layer, net), Region()).add(rect)

    def region(self, layer):
        return self.shapes.get(layer, Region())


class Builder:
    def __init__(self, stick, template):
        self.stick = stick
        self.t = template
        self.width = stick.sites * template.site_width
        self.layout = Layout(stick.name, self.width, template.height)
        self.strips = []
        self.joins = []
        self.ends = {}
        self.steps = []

    def fail(self, line, message):
        raise LayoutError(f"{self.stick.path}:{line}: {message}")

    def x(self, column):
        return self.t.column_x(column)

    def y(self, value, line):
        try:
            return self.t.dbu(value)
        except TemplateError:
            self.fail(line, f"{value} is off the database grid")

    def build(self):
        t = self.t
        if self.stick.sites > t.max_sites:
            self.fail(self.stick.line, f"{self.stick.sites} sites is over the template's {t.max_sites}")
        self.template_layers()
        self.rails()
        self.join_strips()
        for strip in self.stick.strips:
            self.strip(strip)
        self.gates()
        for contact in self.stick.poly_contacts:
            self.poly_contact(contact)
        for route in self.stick.poly:
            self.path("poly", route, t.rule("poly_width"), lambda v, line: self.y(v, line))
        for route in self.stick.li1:
            self.path("li1", route, t.rule("li1_width"), lambda v, line: self.y(v, line))
        for route in self.stick.met1:
            self.path("met1", route, t.rule("met1_width"), lambda v, line: t.met1_y(v))
        for via in self.stick.vias:
            self.via(via)
        self.npc()
        self.fill_notches()
        self.check_steps()
        for pin in self.stick.pins:
            self.pin(pin)
        self.on_grid()
        return self.layout

    def template_layers(self):
        t, w, h = self.t, self.width, self.t.height
        over = t.value("wells", "nwell_overhang")
        low, high = t.pair("wells", "nwell_y")
        self.layout.add("nwell", Rect(-over, low, w + over, high))
        for layer in ("nsdm", "psdm"):
            bottom, top = t.pair("wells", f"{layer}_y")
            self.layout.add(layer, Rect(0, bottom, w, top))
        self.layout.add("areaid", Rect(0, 0, w, h))
        self.layout.add("boundary", Rect(0, 0, w, h))
        # well labels sit clear of the cell's own diffusion, on the rails' centre lines
        self.layout.labels.append(Label("VPB", "nwell", self.snap(w // 2), h))
        self.layout.labels.append(Label("VNB", "pwell", self.snap(w // 2), 0))

    def rails(self):
        t, w, h = self.t, self.width, self.t.height
        half = t.value("rails", "li1_width") // 2
        mcon = t.rule("mcon") // 2
        offset, pitch = t.value("rails", "mcon_offset"), t.value("rails", "mcon_pitch")
        for net, (low, high), y in (("VGND", t.pair("rails", "vgnd_met1"), 0),
                                    ("VPWR", t.pair("rails", "vpwr_met1"), h)):
            self.layout.add("met1", Rect(0, low, w, high), net)
            self.layout.add("li1", Rect(0, y - half, w, y + half), net)
            x = offset
            while x + mcon <= w:
                self.layout.add("mcon", Rect(x - mcon, y - mcon, x + mcon, y + mcon), net)
                x += pitch
            inside = Rect(0, max(low, 0), w, min(high, h))
            self.layout.pins.append(PinShape(net, "INOUT", "met1", Rect(0, low, w, high),
                                             "GROUND" if net == "VGND" else "POWER"))
            self.layout.add("met1_pin", inside)
            self.layout.labels.append(Label(net, "met1", self.snap(w // 2), self.snap((inside.y0 + inside.y1) // 2)))

    def join_strips(self):
        for right in self.stick.strips:
            start = right.nodes[0]
            for left in self.stick.strips:
                end = left.nodes[-1]
                if left is right or end.column != start.column:
                    continue
                bottom = max(self.y(left.bottom, left.line), self.y(right.bottom, right.line))
                top = min(self.y(left.top, left.line), self.y(right.top, right.line))
                if bottom > top:
                    continue
                column = start.column
                if left.kind != right.kind:
                    self.fail(right.line, f"{right.kind} strip meets the {left.kind} strip ending at column "
                                          f"{column}, and only strips of one kind join")
                if not (end.contacted and start.contacted):
                    self.fail(right.line, f"joined node at column {column} has no contact")
                if end.net != start.net:
                    self.fail(right.line, f"joined node at column {column} is {end.net} in one strip "
                                          f"and {start.net} in the other")
                if any(join.left is left or join.right is right for join in self.joins):
                    self.fail(right.line, f"column {column} joins more than two strips")
                join = Join(column, left, right, bottom, top)
                self.joins.append(join)
                self.step(join, left, -1)
                self.step(join, right, 1)

    def step(self, join, strip, side):
        # side is 1 for the strip that runs on to the right of the joined node, -1 for the
        # one that ends there; where the strip reaches past the other, its end at the node
        # is pulled back to the field poly spacing from the other strip's gate
        t = self.t
        bottom, top = self.y(strip.bottom, strip.line), self.y(strip.top, strip.line)
        if bottom >= join.bottom and top <= join.top:
            return
        column = join.column
        half = t.rule("poly_width") // 2
        reach = t.rule("licon") // 2 + t.rule("licon_diffusion_enclosure")
        clear = self.x(column - side) + side * (half + t.rule("poly_diffusion_space"))
        clear = -(-clear // t.grid) * t.grid if side > 0 else clear // t.grid * t.grid
        edge = self.x(column) - side * reach
        edge = max(edge, clear) if side > 0 else min(edge, clear)

        gate = column + side
        own = next(g for g in strip.gates if g.column == gate)
        if own.net:
            room = side * (self.x(gate) - side * half - edge)
            if room < t.rule("diffusion_extension"):
                self.fail(strip.line, f"step at column {column} is too close to the gate at column {gate}, "
                                      f"leaving {t.um(room):g} um of diffusion past it")
        self.ends[(id(strip), side)] = edge
        if top > join.top:
            self.steps.append(Step(strip.line, column, edge, join.top, top))
        if bottom < join.bottom:
            self.steps.append(Step(strip.line, column, edge, bottom, join.bottom))

    def strip(self, strip):
        t = self.t
        bottom, top = self.y(strip.bottom, strip.line), self.y(strip.top, strip.line)
        if top - bottom < t.value("devices", "width_min"):
            self.fail(strip.line, "diffusion narrower than the least device width")
        for gate in strip.gates:
            if not gate.net:
                left = next(n for n in strip.nodes if n.column == gate.column - 1)
                right = next(n for n in strip.nodes if n.column == gate.column + 1)
                if left.net != right.net:
                    self.fail(strip.line, f"column {gate.column} has no gate between {left.net} and {right.net}")
        first, last = strip.nodes[0], strip.nodes[-1]
        for end in (first, last):
            if not end.contacted:
                self.fail(strip.line, f"strip end at column {end.column} has no contact")
        reach = t.rule("licon") // 2 + t.rule("licon_diffusion_enclosure")
        x0, x1 = self.x(first.column) - reach, self.x(last.column) + reach
        edge = t.value("wells", "diffusion_edge")
        if x0 < edge or x1 > self.width - edge:
            self.fail(strip.line, "diffusion closer to a side edge than the template allows")
        x0, x1 = self.ends.get((id(strip), 1), x0), self.ends.get((id(strip), -1), x1)
        self.layout.add("diff", Rect(x0, bottom, x1, top))
        self.strips.append((strip.kind, bottom, top, strip))

        # a joined node is contacted once, by the strip that ends there, inside both strips
        ending = next((j for j in self.joins if j.left is strip), None)
        starting = next((j for j in self.joins if j.right is strip), None)
        for node in strip.nodes:
            if not node.contacted or (starting and node is first):
                continue
            if ending and node is last:
                self.diffusion_contact(strip, node, ending.bottom, ending.top, ending.right.line)
                x = self.x(node.column)
                self.layout.add("diff", Rect(x - reach, ending.bottom, x + reach, ending.top))
            else:
                self.diffusion_contact(strip, node, bottom, top, strip.line)

    def diffusion_contact(self, strip, node, bottom, top, line):
        t = self.t
        size, space = t.rule("licon"), t.rule("licon_space")
        low, high = bottom + t.rule("licon_diffusion_end"), top - t.rule("licon_diffusion_end")
        for contact in self.stick.contacts:
            if contact.kind == strip.kind and contact.column == node.column:
                low, high = self.y(contact.bottom, contact.line), self.y(contact.top, contact.line)
                if low < bottom + t.rule("licon_diffusion_end") or high > top - t.rule("licon_diffusion_end"):
                    self.fail(contact.line, "contact range reaches past its diffusion's enclosure")
        count = (high - low - size) // (size + space) + 1
        if count < 1:
            self.fail(line, f"no room for a contact at column {node.column}")
        used = count * size + (count - 1) * space
        start = low + (high - low - used) // 2
        start -= start % self.t.grid
        x = self.x(node.column)
        half = size // 2
        for k in range(count):
            y = start + k * (size + space)
            self.layout.add("licon", Rect(x - half, y, x + half, y + size), node.net)
        li_half = t.rule("li1_width") // 2
        end = t.rule("li1_licon_end")
        pad = Rect(x - li_half, start - end, x + li_half, start + used + end)
        self.layout.add("li1", pad, node.net)
        if node.net == RAIL[strip.kind]:
            rail = 0 if strip.kind == "n" else self.t.height
            self.layout.add("li1", Rect(x - li_half, min(rail, pad.y0), x + li_half, max(rail, pad.y1)), node.net)

    def gates(self):
        half = self.t.rule("poly_width") // 2
        cap = self.t.rule("poly_endcap")
        columns = {}
        for kind, bottom, top, strip in self.strips:
            for gate in strip.gates:
                if gate.net:
                    columns.setdefault(gate.column, []).append((gate.net, bottom, top))
        for column, pieces in sorted(columns.items()):
            x = self.x(column)
            nets = {net for net, _, _ in pieces}
            if len(nets) == 1:
                pieces = [(pieces[0][0], min(p[1] for p in pieces), max(p[2] for p in pieces))]
            for net, bottom, top in pieces:
                self.layout.add("poly", Rect(x - half, bottom - cap, x + half, top + cap), net)

    def poly_contact(self, contact):
        t = self.t
        x, y = self.x(contact.column), self.y(contact.y, contact.line)
        half = t.rule("licon") // 2
        side, end = t.rule("licon_poly_enclosure"), t.rule("licon_poly_end")
        li_end = t.rule("li1_licon_end")
        npc = t.rule("npc_enclosure")
        self.layout.add("licon", Rect(x - half, y - half, x + half, y + half), contact.net)
        if contact.wide:
            poly = Rect(x - half - end, y - half - side, x + half + end, y + half + side)
            li1 = Rect(x - half - li_end, y - half, x + half + li_end, y + half)
        else:
            poly = Rect(x - half - side, y - half - end, x + half + side, y + half + end)
            li1 = Rect(x - half, y - half - li_end, x + half, y + half + li_end)
        self.layout.add("poly", poly, contact.net)
        self.layout.add("li1", li1, contact.net)
        self.layout.add("npc_draw", Rect(x - half - npc, y - half - npc, x + half + npc, y + half + npc))

    def path(self, layer, route, width, convert):
        half = width // 2
        points = [(self.x(c), convert(v, route.line)) for c, v in route.points]
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            rect = Rect(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
            self.layout.add(layer, rect, route.net)

    def via(self, via):
        t = self.t
        x, y = self.x(via.column), t.met1_y(via.track)
        half = t.rule("mcon") // 2
        cut = Rect(x - half, y - half, x + half, y + half)
        li1 = self.layout.nets.get(("li1", via.net), Region())
        if Region([cut]).minus(li1):
            self.fail(via.line, f"via of {via.net} does not sit inside that net's li1")
        self.layout.add("mcon", cut, via.net)
        self.layout.add("met1", self.via_pad(x, y), via.net)

    def via_pad(self, x, y):
        t = self.t
        half = t.rule("mcon") // 2
        wide, tall = half + t.rule("met1_mcon_end"), half + t.rule("met1_mcon_enclosure")
        return Rect(x - wide, y - tall, x + wide, y + tall)

    def npc(self):
        t = self.t
        drawn = self.layout.shapes.pop("npc_draw", Region())
        if not drawn:
            return
        merged = drawn.closed(t.rule("npc_space") // 2 + t.grid)
        edge = t.value("wells", "npc_edge")
        band_low, band_high = t.pair("wells", "npc_band")
        result = Region()
        # rows mirror about the rails, so npc keeps half its spacing from the top and bottom
        half = t.rule("npc_space") // 2
        for rect in merged.merged():
            if rect.y0 < half or rect.y1 > self.t.height - half:
                raise LayoutError(f"{self.stick.path}: npc closer than {t.um(half)} um to a rail edge")
            near_left, near_right = rect.x0 < edge, rect.x1 > self.width - edge
            if near_left or near_right:
                if rect.y0 < band_low or rect.y1 > band_high:
                    raise LayoutError(f"{self.stick.path}: npc near a side edge outside the band")
                rect = Rect(0 if near_left else rect.x0, band_low,
                            self.width if near_right else rect.x1, band_high)
            result.add(rect)
        self.layout.shapes["npc"] = result.merge()

    def fill_notches(self):
        # a designer merges close shapes of one net by hand; here each net's poly, li1
        # and met1 are closed by half the layer's spacing, and poly must not grow a gate
        gates_before = self._gates()
        for layer, rule in (("poly", "poly_space"), ("li1", "li1_space"), ("met1", "met1_space")):
            reach = self.t.rule(rule) // 2
            closed = Region()
            for (kind, net), region in list(self.layout.nets.items()):
                if kind == layer:
                    region = region.closed(reach)
                    self.layout.nets[(kind, net)] = region
                    closed.rects.extend(region.rects)
            self.layout.shapes[layer] = closed.merge()
        if self._gates() != gates_before:
            raise LayoutError(f"{self.stick.path}: filling a poly notch would add a gate")

    def check_steps(self):
        space = self.t.rule("poly_diffusion_space")
        poly = self.layout.region("poly").merged()
        for step in self.steps:
            for r in poly:
                dx = max(r.x0 - step.x, step.x - r.x1, 0)
                dy = max(r.y0 - step.top, step.bottom - r.y1, 0)
                if dx * dx + dy * dy < space * space:
                    self.fail(step.line, f"step at column {step.column} is {self.t.um(math.hypot(dx, dy)):.3f} um "
                                         f"from poly, under the {self.t.um(space):g} um spacing")

    def _gates(self):
        diff = self.layout.region("diff")
        poly = self.layout.region("poly")
        return poly.minus(poly.minus(diff)).merged() if poly and diff else []

    def pin(self, pin):
        t = self.t
        free_low, free_high = t.value("tracks", "met1", "free_low"), t.value("tracks", "met1", "free_high")
        if t.met1_y(pin.low) < free_low or t.met1_y(pin.high) > free_high:
            self.fail(pin.line, f"pin {pin.name} spans met1 tracks outside the free ones")
        x = self.x(2 * pin.track)
        half = t.rule("li1_width") // 2
        reach = t.rule("mcon") // 2
        low, high = t.met1_y(pin.low) - reach, t.met1_y(pin.high) + reach
        bar = Rect(x - half, low, x + half, high)
        self.layout.add("li1", bar, pin.name)
        column = [r for r in self.layout.nets.get(("li1", pin.name), Region()).merged()
                  if r.x0 <= x - half and r.x1 >= x + half]
        grown = True
        while grown:
            grown = False
            for r in column:
                if r.y0 <= bar.y1 and bar.y0 <= r.y1 and (r.y0 < bar.y0 or r.y1 > bar.y1):
                    bar = Rect(bar.x0, min(bar.y0, r.y0), bar.x1, max(bar.y1, r.y1))
                    grown = True
        self.layout.pins.append(PinShape(pin.name, pin.direction.upper(), "li1", bar))
        self.layout.add("li1_pin", bar)
        self.layout.labels.append(Label(pin.name, "li1", x, self.snap((bar.y0 + bar.y1) // 2)))
        self.access(pin, x)

    def access(self, pin, x):
        # each crossing of the span takes an L1M1_PR: its met1 pad keeps the met1 spacing
        # from every other met1 shape of the cell
        t = self.t
        space = t.rule("met1_space")
        met1 = self.layout.region("met1").merged()
        for track in range(pin.low, pin.high + 1):
            keepout = self.via_pad(x, t.met1_y(track)).grown(space)
            if any(keepout.overlaps(r) for r in met1):
                self.fail(pin.line, f"pin {pin.name} has no room for an L1M1_PR pad on met1 track {track}")

    def snap(self, value):
        return value - value % self.t.grid

    def on_grid(self):
        grid = self.t.grid
        for layer, region in self.layout.shapes.items():
            for r in region.rects:
                if any(v % grid for v in (r.x0, r.y0, r.x1, r.y1)):
                    raise LayoutError(f"{self.stick.path}: {layer} shape {r} is off the {grid} unit grid")


def build(stick, template):
    return Builder(stick, template).build()
