"""Write a laygo2 design and its primitives to GDS with gdstk."""

import math

import gdstk
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

from haytail.layout.rules import LABELS, LAYERS, PINS

# laygo2 orientation to gdstk (rotation in radians, x reflection)
ORIENTATIONS = {
    "R0": (0.0, False),
    "R90": (math.pi / 2, False),
    "R180": (math.pi, False),
    "R270": (3 * math.pi / 2, False),
    "MX": (0.0, True),
    "MY": (math.pi, True),
}


def rect_box(rect):
    """Corners of a laygo2 rectangle with its extensions, in nm."""
    xy = np.sort(np.asarray(rect.xy), axis=0)
    grow = np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
    (x0, y0), (x1, y1) = (xy + grow).tolist()
    return int(x0), int(y0), int(x1), int(y1)


def _layer(layer):
    name, purpose = layer
    table = PINS if purpose == "pin" else LAYERS
    if name not in table:
        raise KeyError(f"no GDS layer for {name} {purpose}")
    return table[name]


def write(design, primitives, path):
    """Write the design as the top cell with every primitive it references."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {}
    for name, prim in primitives.items():
        cells[name] = prim.to_gdstk()
        library.add(cells[name])

    top = gdstk.Cell(design.name)
    for _, item in design.items():
        if isinstance(item, Instance):
            if item.cellname not in cells:
                raise KeyError(f"{design.name}: instance {item.name} of unknown cell {item.cellname}")
            rotation, reflect = ORIENTATIONS[item.transform]
            x, y = (int(v) for v in item.xy)
            top.add(gdstk.Reference(cells[item.cellname], (x / 1000, y / 1000),
                                    rotation=rotation, x_reflection=reflect))
        elif isinstance(item, Pin):
            x0, y0, x1, y1 = (int(v) for v in np.sort(np.asarray(item.xy), axis=0).ravel())
            number, datatype = _layer(item.layer)
            top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                    layer=number, datatype=datatype))
            label_layer, texttype = LABELS[item.layer[0]]
            top.add(gdstk.Label(item.netname, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                layer=label_layer, texttype=texttype))
        elif isinstance(item, Rect):
            x0, y0, x1, y1 = rect_box(item)
            number, datatype = _layer(item.layer)
            top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                    layer=number, datatype=datatype))
        else:
            raise TypeError(f"{design.name}: cannot write {type(item).__name__} {item.name}")
    library.add(top)
    library.write_gds(str(path))
    return path
