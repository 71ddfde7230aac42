import sys

import klayout.db as kdb

EDGES = ("left", "right", "bottom", "top")


def strip(box, edge, delta):
    """The strip between the edge of box and the same edge moved by delta, and whether it is outside."""
    if edge in ("left", "right"):
        x = box.left if edge == "left" else box.right
        band = kdb.Box(min(x, x + delta), box.bottom, max(x, x + delta), box.top)
    else:
        y = box.bottom if edge == "bottom" else box.top
        band = kdb.Box(box.left, min(y, y + delta), box.right, max(y, y + delta))
    outside = delta < 0 if edge in ("left", "bottom") else delta > 0
    return band, outside


def move_edge(source, name, layer, box, edge, delta, target):
    """Write to target the cell of source with one edge of box on layer moved by delta dbu.

    A positive delta moves the edge right or up. The layer's shapes are flattened and merged,
    then the strip swept by the edge is added outside the box or cut away inside it.
    """
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r} is not one of {', '.join(EDGES)}")
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{source} has no cell {name}")
    index = layout.find_layer(*layer)
    if index is None:
        raise ValueError(f"{source} has no layer {layer[0]}/{layer[1]}")

    cell.flatten(True)
    region = kdb.Region(cell.shapes(index)).merged()
    band, outside = strip(box, edge, delta)
    if delta:
        region = region + kdb.Region(band) if outside else region - kdb.Region(band)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region.merged())
    layout.write(str(target))


# COMMAND LINE
# template_edge.py SOURCE CELL LAYER/DATATYPE LEFT,BOTTOM,RIGHT,TOP EDGE DELTA TARGET, in dbu

if __name__ == "__main__":
    if len(sys.argv) != 8:
        sys.exit("usage: template_edge.py SOURCE CELL LAYER/DATATYPE LEFT,BOTTOM,RIGHT,TOP EDGE DELTA TARGET")
    source, name, layer, box, edge, delta, target = sys.argv[1:]
    move_edge(source, name, tuple(int(part) for part in layer.split("/")),
              kdb.Box(*(int(part) for part in box.split(","))), edge, int(delta), target)
