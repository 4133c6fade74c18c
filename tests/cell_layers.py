"""Layers of a gdstk cell as klayout regions"""

import klayout.db as db

from fogmatch.tech import LAYERS


def region(cell, layer):
    """Merge the shapes of one named layer of a cell into a region in nm."""
    number, datatype = LAYERS[layer]
    shapes = db.Region()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        shapes.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    shapes.merge()
    return shapes
