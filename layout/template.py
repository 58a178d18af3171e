import tomllib
from pathlib import Path

SPEC = Path(__file__).resolve().parent.parent / "spec" / "sky130hs.toml"


class TemplateError(Exception):
    pass


class Template:
    """The row template and drawn rules of spec/sky130hs.toml, in integer database units."""

    def __init__(self, path=SPEC):
        try:
            with open(path, "rb") as handle:
                self.spec = tomllib.load(handle)
        except OSError as error:
            raise TemplateError(f"{path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise TemplateError(f"{path}: {error}") from None
        self.path = path
        self.units = self.entry("site", "database_units")
        self.grid = self.value("site", "grid")
        self.site_width = self.value("site", "width")
        self.height = self.value("site", "height")
        self.max_sites = self.entry("site", "max_sites")
        self.site_name = self.entry("site", "name")

    def dbu(self, value):
        units = value * self.units
        whole = round(units)
        if abs(units - whole) > 1e-6:
            raise TemplateError(f"{value} um is not a whole number of database units")
        return whole

    def um(self, value):
        return value / self.units

    def entry(self, *keys):
        node = self.spec
        for key in keys:
            if not isinstance(node, dict) or key not in node:
                raise TemplateError(f"{self.path}: the specification has no {'.'.join(keys)}")
            node = node[key]
        return node

    def value(self, *keys):
        return self.dbu(self.entry(*keys))

    def pair(self, section, key):
        low, high = self.entry(section, key)
        return self.dbu(low), self.dbu(high)

    def rule(self, key):
        return self.value("rules", key)

    def track(self, layer):
        return self.value("tracks", layer, "offset"), self.value("tracks", layer, "pitch")

    def column_x(self, column):
        offset, pitch = self.track("li1")
        return offset + column * pitch // 2

    def met1_y(self, index):
        offset, pitch = self.track("met1")
        return offset + index * pitch
