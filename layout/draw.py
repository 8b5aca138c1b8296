"""Drawing steps that every leaf script of the macro takes the same way: the kit's layers, the grid,
contact rows, the vss ptap ring and the nofill marking. Each leaf script sets `cell` to the cell
that it is drawing."""
import gdstk

# KIT LAYERS (layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
LABEL = 25
ACTIV_NOFILL = (1, 23)
GATPOLY_NOFILL = (5, 23)
NOMETFILLER = (160, 0)

cell = None  # the cell being drawn


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    x, y = round(x / 0.01) * 0.01, round(y / 0.01) * 0.01
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(x0, y0, x1, y1):
    """A column or row of 0.16 um contacts inside the box, 0.07 um from its ends."""
    along_y = y1 - y0 >= x1 - x0
    length = (y1 - y0 if along_y else x1 - x0) - 0.14
    count = max(1, int((length - 0.16) / 0.36) + 1)
    start = ((y0 if along_y else x0) + 0.07 + (length - 0.16 - (count - 1) * 0.36) / 2)
    for n in range(count):
        low = snap(start + n * 0.36)
        if along_y:
            middle = snap((x0 + x1) / 2)
            rect(CONT, middle - 0.08, low, middle + 0.08, low + 0.16)
        else:
            middle = snap((y0 + y1) / 2)
            rect(CONT, low, middle - 0.08, low + 0.16, middle + 0.08)


def ring(x0, y0, x1, y1):
    """ptap ring on vss, Activ and Metal1 0.3 um wide, its outer edge on the box."""
    for a, b, c, d in ((x0, y0, x1, y0 + 0.3), (x0, y1 - 0.3, x1, y1)):
        rect(ACTIV, a, b, c, d)
        rect(METAL1, a, b, c, d)
        contacts(a, b, c, d)
    for a, b, c, d in ((x0, y0 + 0.3, x0 + 0.3, y1 - 0.3), (x1 - 0.3, y0 + 0.3, x1, y1 - 0.3)):
        rect(ACTIV, a, b - 0.3, c, d + 0.3)
        rect(METAL1, a, b - 0.3, c, d + 0.3)
        contacts(a, b + 0.05, c, d - 0.05)
    rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y0 + 0.33)
    rect(PSD, x0 - 0.03, y1 - 0.33, x1 + 0.03, y1 + 0.03)
    rect(PSD, x0 - 0.03, y0 - 0.03, x0 + 0.33, y1 + 0.03)
    rect(PSD, x1 - 0.33, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def nofill(x0, y0, x1, y1, devices=False):
    """The kit's filler leaves the box alone: NoMetFiller for every metal and, over a device band,
    Activ.nofill and GatPoly.nofill too. Magic reads those two as obstructions on its active plane,
    which holds poly, and there they erase the poly and hide the substrate capacitance of every
    wire above, so both keep 0.2 um off every drawn shape (no fill fits in those gaps). Magic
    reads the metal nofill layers as obstructions too, which is why the metals take NoMetFiller."""
    rect(NOMETFILLER, x0, y0, x1, y1)
    if not devices:
        return
    box = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)))
    drawn = [polygon for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) in (ACTIV, POLY, METAL1, METAL2, METAL3, METAL4)]
    drawn = gdstk.offset(drawn, 0.2, join="miter")
    for layer in (ACTIV_NOFILL, GATPOLY_NOFILL):
        for polygon in gdstk.boolean(box, drawn, "not", layer=layer[0], datatype=layer[1]):
            cell.add(polygon)
