import sys

import odb


def box(shape):
    return f"{shape.xMin()} {shape.yMin()} {shape.xMax()} {shape.yMax()}"


def write_wire(out, net):
    wire = net.getWire()
    if wire is None:
        return
    name = net.getName()
    paths = odb.dbWirePathItr()
    paths.begin(wire)
    path = odb.dbWirePath()
    # min-area patches are not paths and are left out, since they neither
    # join two shapes nor add wire length
    while paths.getNextPath(path):
        start = path.point
        step = odb.dbWirePathShape()
        while paths.getNextShape(step):
            shape = step.shape
            end = step.point
            if shape.isVia():
                via = shape.getTechVia() or shape.getVia()
                x, y = end.x(), end.y()
                parts = " ".join(
                    f"{part.getTechLayer().getName()} {part.xMin() + x} {part.yMin() + y} "
                    f"{part.xMax() + x} {part.yMax() + y}"
                    for part in via.getBoxes())
                out.write(f"via {name} {via.getName()} {parts}\n")
            else:
                out.write(
                    f"segment {name} {step.layer.getName()} "
                    f"{start.x()} {start.y()} {end.x()} {end.y()} {box(shape)}\n")
            start = end


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: openroad -python dump.py DB OUTPUT\n")
        return 2
    database = odb.dbDatabase.create()
    odb.read_db(database, argv[1])
    block = database.getChip().getBlock()
    with open(argv[2], "w") as out:
        out.write(f"units {block.getDbUnitsPerMicron()}\n")

        # cells and pins
        for instance in block.getInsts():
            out.write(
                f"cell {instance.getName()} {instance.getMaster().getName()} "
                f"{box(instance.getBBox())}\n")
            for term in instance.getITerms():
                if term.getSigType() in ("POWER", "GROUND"):
                    continue
                pin = f"{instance.getName()} {term.getMTerm().getName()}"
                net = term.getNet()
                out.write(f"pin {pin} {net.getName() if net else '-'}\n")
                for layer, rect in term.getGeometries():
                    out.write(f"pin_shape {pin} {layer.getName()} {box(rect)}\n")

        # ports
        for term in block.getBTerms():
            if term.getSigType() in ("POWER", "GROUND"):
                continue
            out.write(f"port {term.getName()} {term.getNet().getName()}\n")
            for pin in term.getBPins():
                for shape in pin.getBoxes():
                    out.write(
                        f"port_shape {term.getName()} "
                        f"{shape.getTechLayer().getName()} {box(shape)}\n")

        # routes
        for net in block.getNets():
            if net.getSigType() in ("POWER", "GROUND"):
                continue
            out.write(f"net {net.getName()}\n")
            write_wire(out, net)

        out.write("end\n")
    return 0


# openroad's interpreter turns even sys.exit(0) into a failed run, so only a
# failure exits
status = main(sys.argv)
if status:
    sys.exit(status)
