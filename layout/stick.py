import re
from dataclasses import dataclass, field
from pathlib import Path

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
NUMBER = re.compile(r"-?\d+(\.\d+)?$")


class StickError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line


@dataclass
class Node:
    column: int
    net: str
    contacted: bool


@dataclass
class Gate:
    column: int
    net: str


@dataclass
class Strip:
    kind: str
    bottom: float
    top: float
    nodes: list
    gates: list
    line: int


@dataclass
class Route:
    net: str
    points: list
    line: int


@dataclass
class PolyContact:
    net: str
    column: int
    y: float
    wide: bool
    line: int


@dataclass
class Via:
    net: str
    column: int
    track: int
    line: int


@dataclass
class Contact:
    kind: str
    column: int
    bottom: float
    top: float
    line: int


@dataclass
class Pin:
    name: str
    direction: str
    track: int
    low: int
    high: int
    line: int


@dataclass
class Stick:
    path: str
    name: str = ""
    sites: int = 0
    line: int = 0
    strips: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    poly_contacts: list = field(default_factory=list)
    li1: list = field(default_factory=list)
    met1: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    pins: list = field(default_factory=list)


def _number(path, line, text):
    if not NUMBER.match(text):
        raise StickError(path, line, f"'{text}' is not a number")
    return float(text)


def _integer(path, line, text):
    if not re.match(r"-?\d+$", text):
        raise StickError(path, line, f"'{text}' is not a whole number")
    return int(text)


def _net(path, line, text):
    if not NAME.match(text):
        raise StickError(path, line, f"'{text}' is not a net name")
    return text


def _point(path, line, text, second):
    parts = text.split(",")
    if len(parts) != 2:
        raise StickError(path, line, f"'{text}' is not a point COLUMN,VALUE")
    return _integer(path, line, parts[0]), second(path, line, parts[1])


def _strip(path, number, words):
    if len(words) < 7 or words[5] != ":":
        raise StickError(path, number, "diff takes KIND BOTTOM TOP COLUMN : TOKENS")
    kind = words[1]
    if kind not in ("n", "p"):
        raise StickError(path, number, f"diffusion kind '{kind}' is not n or p")
    bottom = _number(path, number, words[2])
    top = _number(path, number, words[3])
    if top <= bottom:
        raise StickError(path, number, "diffusion top is not above its bottom")
    column = _integer(path, number, words[4])
    if column % 2:
        raise StickError(path, number, "a strip starts on a track, an even column")
    tokens = words[6:]
    if len(tokens) < 3 or len(tokens) % 2 == 0:
        raise StickError(path, number, "a strip alternates nodes and gates, starting and ending on a node")
    nodes, gates = [], []
    for offset, token in enumerate(tokens):
        where = column + offset
        if offset % 2 == 0:
            contacted = not (token.startswith("(") and token.endswith(")"))
            nodes.append(Node(where, _net(path, number, token.strip("()")), contacted))
        elif token == "-":
            gates.append(Gate(where, ""))
        else:
            gates.append(Gate(where, _net(path, number, token)))
    return Strip(kind, bottom, top, nodes, gates, number)


def parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StickError(path, 0, f"cannot read stick file: {error.strerror}") from None
    stick = Stick(str(path))
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]
        if key == "cell":
            if len(words) != 3 or stick.name:
                raise StickError(path, number, "cell takes NAME SITES, once")
            stick.name = _net(path, number, words[1])
            stick.sites = _integer(path, number, words[2])
            stick.line = number
            if stick.sites < 1:
                raise StickError(path, number, "a cell is at least one site wide")
        elif not stick.name:
            raise StickError(path, number, "the first statement is cell NAME SITES")
        elif key == "diff":
            stick.strips.append(_strip(path, number, words))
        elif key in ("poly", "li", "m1"):
            if len(words) < 4:
                raise StickError(path, number, f"{key} takes NET and two points or more")
            second = _integer if key == "m1" else _number
            points = [_point(path, number, w, second) for w in words[2:]]
            for a, b in zip(points, points[1:]):
                if a[0] != b[0] and a[1] != b[1]:
                    raise StickError(path, number, f"{key} segment {a} to {b} is not straight")
            route = Route(_net(path, number, words[1]), points, number)
            {"poly": stick.poly, "li": stick.li1, "m1": stick.met1}[key].append(route)
        elif key == "pcon":
            if len(words) not in (3, 4) or (len(words) == 4 and words[3] != "wide"):
                raise StickError(path, number, "pcon takes NET COLUMN,Y [wide]")
            column, y = _point(path, number, words[2], _number)
            stick.poly_contacts.append(
                PolyContact(_net(path, number, words[1]), column, y, len(words) == 4, number))
        elif key == "via":
            if len(words) != 3:
                raise StickError(path, number, "via takes NET COLUMN,TRACK")
            column, track = _point(path, number, words[2], _integer)
            stick.vias.append(Via(_net(path, number, words[1]), column, track, number))
        elif key == "contact":
            if len(words) != 5 or words[1] not in ("n", "p"):
                raise StickError(path, number, "contact takes n|p COLUMN BOTTOM TOP")
            stick.contacts.append(Contact(words[1], _integer(path, number, words[2]),
                                          _number(path, number, words[3]),
                                          _number(path, number, words[4]), number))
        elif key == "pin":
            if len(words) != 6 or words[2] not in ("input", "output"):
                raise StickError(path, number, "pin takes NAME input|output TRACK LOW HIGH")
            low, high = (_integer(path, number, w) for w in words[4:6])
            if high <= low:
                raise StickError(path, number, "a pin spans two met1 tracks or more, from low to high")
            stick.pins.append(Pin(_net(path, number, words[1]), words[2],
                                  _integer(path, number, words[3]), low, high, number))
        else:
            raise StickError(path, number, f"unknown statement '{key}'")
    if not stick.name:
        raise StickError(path, 0, "no cell statement")
    if not stick.strips:
        raise StickError(path, 0, "no diffusion strip")
    return stick
