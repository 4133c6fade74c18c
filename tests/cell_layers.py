"""Layers of a gdstk cell as klayout regions"""

import klayout.db as db

from fogmatch.tech import LAYERS


def region(cell, layer, depth=None):
    """Merge the shapes of one named layer of a cell, its references flattened to a depth, into a region in nm."""
    number, datatype = LAYERS[layer]
    shapes = db.Region()
    for polygon in cell.get_polygons(depth=depth, layer=number, datatype=datatype):
        shapes.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    shapes.merge()
    return shapes


# Cuts and the square side that each must have
CUT_SIDES = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}


def odd_cuts(cell, depth=None):
    """Cuts of a cell, its references flattened to a depth, that are not squares of their rule side, as (layer, box in nm)."""
    found = []
    for layer, side in CUT_SIDES.items():
        for polygon in region(cell, layer, depth).each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != round(side * 1000) or box.height() != round(side * 1000):
                found.append((layer, box))
    return found


def off_grid(cell, grid=5, depth=None):
    """Vertices of a cell, its references flattened to a depth, that lie off a grid in nm."""
    return [
        (x, y)
        for polygon in cell.get_polygons(depth=depth)
        for x, y in polygon.points
        if round(x * 1000) % grid or round(y * 1000) % grid or abs(x * 1000 - round(x * 1000)) > 1e-3
    ]
