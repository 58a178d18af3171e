import datetime

import gdstk

from .generate import LABELS, LAYERS

# a fixed stamp keeps a rebuilt GDS equal byte for byte
STAMP = datetime.datetime(2000, 1, 1)


def write_gds(layout, path, units):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for layer, region in sorted(layout.shapes.items()):
        number, datatype = LAYERS[layer]
        for r in region.cover():
            cell.add(gdstk.rectangle((r.x0 / units, r.y0 / units), (r.x1 / units, r.y1 / units),
                                     layer=number, datatype=datatype))
    for label in layout.labels:
        number, texttype = LABELS[label.layer]
        cell.add(gdstk.Label(label.text, (label.x / units, label.y / units),
                             layer=number, texttype=texttype))
    library.write_gds(str(path), timestamp=STAMP)
