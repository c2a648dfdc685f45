#!/usr/bin/env python3
"""Bitcell array layout"""

import argparse
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "array16x16.gds"

ROWS = 16
COLUMNS = 16

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
METAL3 = (30, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# cell pitch
WIDTH = 5.06
HEIGHT = 2.45

# device rows and tracks, from the VSS rail at y = 0
Y_NMOS = 0.60
Y_PMOS = Y_NMOS + 1.25
Y_Q = Y_NMOS + 0.45
Y_QB = Y_NMOS + 0.84
Y_WWL = Y_NMOS + 1.375
Y_RA = Y_NMOS + 0.66
Y_RWL = Y_NMOS + 0.48

# contact columns, from the cell's left edge
X0 = 2.145
X_RBL = X0 - 1.89
X_FOOT = X0 - 0.99
X_WBL = X0 - 0.48
X_Q = X0 + 0.15
X_VSS = X0 + 1.09
X_QB = X0 + 2.03
X_WBLB = X0 + 2.66

# gate columns
X_RA = X0 - 1.605
X_RD = X0 - 1.275
X_PGL = X0 - 0.195
X_PDL = X0 + 0.62
X_PDR = X0 + 1.56
X_PGR = X0 + 2.375

CONTACT = 0.16
VIA = 0.19
L_N = 0.13
L_P = 0.50
W_N = 0.20
W_P = 0.15
CONTACT_ACTIV = 0.30
POLY_PAD = 0.30
TAP_INSET = 0.30
TAP_PITCH = 0.62

# WBLB's Metal3 is moved off its contact, away from the next cell's RBL, to cut the coupling.
BITLINES = {"RBL": X_RBL, "FOOT": X_FOOT, "WBL": X_WBL, "WBLB": X_WBLB - 0.55}
CONTACTS = {"RBL": X_RBL, "FOOT": X_FOOT, "WBL": X_WBL, "WBLB": X_WBLB}


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def strip(cell, left, right, y, width, contacts):
    """A diffusion strip of one device width, widened at each contact.

    Activ must enclose a contact by 0.07 um, so it is 0.30 um wide there and steps back to the
    device width 0.07 um before the gate. LVS does not see a missing step, only DRC does.
    """
    box(cell, ACTIV, left, y - width / 2, right, y + width / 2)
    for x in contacts:
        square(cell, ACTIV, x, y, CONTACT_ACTIV)
        square(cell, CONT, x, y, CONTACT)


def bitline_stack(cell, x, line):
    """Contact up to a Metal3 bitline at x = line through pads on Metal1 and Metal2."""
    box(cell, METAL1, x - 0.11, Y_NMOS - 0.27, x + 0.11, Y_NMOS + 0.15)
    square(cell, VIA1, x, Y_NMOS, VIA)
    box(cell, METAL2, x - 0.125, Y_NMOS - 0.435, x + 0.125, Y_NMOS + 0.145)
    square(cell, VIA2, x, Y_NMOS, VIA)
    box(cell, METAL3, min(x, line) - 0.145, Y_NMOS - 0.10, max(x, line) + 0.145, Y_NMOS + 0.10)
    box(cell, METAL3, line - 0.10, 0, line + 0.10, HEIGHT)


def gate_contact(cell, x, y):
    square(cell, GATPOLY, x, y, POLY_PAD)
    square(cell, CONT, x, y, CONTACT)


def taps(cell, y):
    box(cell, ACTIV, TAP_INSET, y - 0.15, WIDTH - TAP_INSET, y + 0.15)
    count = int((WIDTH - 2 * TAP_INSET - CONTACT_ACTIV) / TAP_PITCH) + 1
    start = WIDTH / 2 - (count - 1) * TAP_PITCH / 2
    for index in range(count):
        square(cell, CONT, start + index * TAP_PITCH, y, CONTACT)


def bitcell():
    cell = gdstk.Cell("bitcell8t")

    # draw the diffusion
    strip(cell, X_WBL - 0.15, X_WBLB + 0.15, Y_NMOS, W_N, [X_WBL, X_Q, X_VSS, X_QB, X_WBLB])
    strip(cell, X_RBL - 0.15, X_FOOT + 0.15, Y_NMOS, W_N, [X_RBL, X_FOOT])
    strip(cell, X_Q - 0.15, X_QB + 0.15, Y_PMOS, W_P, [X_Q, X_VSS, X_QB])

    # tie the substrate under VSS and the well under VDD
    taps(cell, 0)
    box(cell, PSD, TAP_INSET - 0.03, -0.18, WIDTH - TAP_INSET + 0.03, 0.18)
    taps(cell, HEIGHT)
    box(cell, NWELL, 0, Y_NMOS + 0.75, WIDTH, 2 * HEIGHT - Y_NMOS - 0.75)
    box(cell, PSD, X_Q - 0.33, Y_PMOS - 0.375, X_QB + 0.33, Y_PMOS + 0.375)

    # draw the pass gates
    bottom = Y_NMOS - W_N / 2 - 0.18
    for x in (X_PGL, X_PGR):
        box(cell, GATPOLY, x - L_N / 2, bottom, x + L_N / 2, Y_QB)
        gate_contact(cell, x, Y_QB)

    # draw the latch gates, short over the NMOS and long over the PMOS
    top = Y_PMOS + W_P / 2 + 0.18
    for x in (X_PDL, X_PDR):
        box(cell, GATPOLY, x - L_N / 2, bottom, x + L_N / 2, Y_NMOS + 0.22)
        box(cell, GATPOLY, x - L_P / 2, Y_NMOS + 0.22, x + L_P / 2, top)
    square(cell, CONT, X_PDL, Y_QB, CONTACT)
    square(cell, CONT, X_PDR, Y_Q, CONTACT)

    # contact the read port's gates off their columns to keep the pads apart
    box(cell, GATPOLY, X_RA - L_N / 2, bottom, X_RA + L_N / 2, Y_RA)
    gate_contact(cell, X_RA - 0.065, Y_RA)
    box(cell, GATPOLY, X_RD - L_N / 2, bottom, X_RD + L_N / 2, Y_Q)
    gate_contact(cell, X_RD + 0.085, Y_Q)

    # wire the storage nodes
    box(cell, METAL1, X_Q - 0.08, Y_NMOS - 0.13, X_Q + 0.08, Y_PMOS + 0.13)
    box(cell, METAL1, X_RD + 0.085 - 0.13, Y_Q - 0.08, X_PDR + 0.13, Y_Q + 0.08)
    box(cell, METAL1, X_QB - 0.08, Y_NMOS - 0.13, X_QB + 0.08, Y_PMOS + 0.13)
    box(cell, METAL1, X_PDL - 0.13, Y_QB - 0.08, X_QB + 0.08, Y_QB + 0.08)

    # draw the rails and their drops
    box(cell, METAL1, 0, -0.15, WIDTH, 0.15)
    box(cell, METAL1, 0, HEIGHT - 0.15, WIDTH, HEIGHT + 0.15)
    box(cell, METAL1, X_VSS - 0.08, 0, X_VSS + 0.08, Y_NMOS + 0.13)
    box(cell, METAL1, X_VSS - 0.08, Y_PMOS - 0.13, X_VSS + 0.08, HEIGHT)

    # run the wordlines on Metal2
    for x1, x2 in ((X_PGL - 0.125, X_PGL + 0.085), (X_PGR - 0.085, X_PGR + 0.125)):
        box(cell, METAL1, x1, Y_QB - 0.13, x2, Y_WWL + 0.145)
        square(cell, VIA1, (x1 + x2) / 2, Y_WWL, VIA)
    x_ra = X_RA - 0.065
    box(cell, METAL1, x_ra - 0.105, Y_RWL - 0.145, x_ra + 0.105, Y_RA + 0.13)
    square(cell, VIA1, x_ra, Y_RWL, VIA)
    box(cell, METAL2, 0, Y_WWL - 0.10, WIDTH, Y_WWL + 0.10)
    box(cell, METAL2, 0, Y_RWL - 0.10, WIDTH, Y_RWL + 0.10)

    # run the bitlines on Metal3
    for name, x in CONTACTS.items():
        bitline_stack(cell, x, BITLINES[name])
    return cell


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def row_y(row, y):
    """Where a cell's y lands in the array: odd rows are mirrored to share rails."""
    return row * HEIGHT + y if row % 2 == 0 else (row + 1) * HEIGHT - y


def array(cell):
    top = gdstk.Cell("array16x16")

    # step the cell, odd rows mirrored to share rails and taps
    for row in range(ROWS):
        mirrored = row % 2 == 1
        for column in range(COLUMNS):
            origin = (column * WIDTH, (row + 1) * HEIGHT if mirrored else row * HEIGHT)
            top.add(gdstk.Reference(cell, origin, x_reflection=mirrored))

    # join the rails on Metal2 straps, VSS at the left and VDD at the right
    right = COLUMNS * WIDTH
    span = (-0.15, ROWS * HEIGHT + 0.15)
    box(top, METAL2, -0.90, span[0], -0.50, span[1])
    box(top, METAL2, right + 0.50, span[0], right + 0.90, span[1])
    for rail in range(ROWS + 1):
        y = rail * HEIGHT
        if rail % 2 == 0:
            box(top, METAL1, -0.90, y - 0.15, 0, y + 0.15)
            square(top, VIA1, -0.70, y, VIA)
        else:
            box(top, METAL1, right, y - 0.15, right + 0.90, y + 0.15)
            square(top, VIA1, right + 0.70, y, VIA)
    label(top, METAL2, "VSS", -0.70, ROWS * HEIGHT / 2)
    label(top, METAL2, "VDD", right + 0.70, ROWS * HEIGHT / 2)

    # label the ports
    for row in range(ROWS):
        label(top, METAL2, f"WWL{row}", 0.30, row_y(row, Y_WWL))
        label(top, METAL2, f"RWL{row}", 0.30, row_y(row, Y_RWL))
    for column in range(COLUMNS):
        for name, x in BITLINES.items():
            label(top, METAL3, f"{name}{column}", column * WIDTH + x, 0.30)
    return top


def build():
    library = gdstk.Library("bigstrobe_array", unit=1e-6, precision=1e-9)
    cell = bitcell()
    top = array(cell)
    library.add(cell, top)
    return library, cell, top


COLOURS = {
    NWELL: ("#d8d8a0", 0.5),
    ACTIV: ("#3c9a3c", 0.6),
    PSD: ("#e0a040", 0.25),
    GATPOLY: ("#c03030", 0.6),
    CONT: ("#000000", 0.9),
    METAL1: ("#3060d0", 0.35),
    VIA1: ("#202060", 0.9),
    METAL2: ("#b040b0", 0.3),
    VIA2: ("#602060", 0.9),
    METAL3: ("#30a0a0", 0.3),
}


def picture(cell, path, size, window=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    # draw each layer, wells first
    flat = cell.copy(cell.name + "_flat").flatten()
    figure, axes = plt.subplots(figsize=size)
    for layer, (colour, alpha) in COLOURS.items():
        for polygon in flat.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor=colour,
                                   alpha=alpha, linewidth=0.3))
    (x1, y1), (x2, y2) = window or flat.bounding_box()
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cell.name)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"array: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=GDS)
    parser.add_argument("--png", action="store_true", help="also draw doc/array_cell.png and doc/array16x16.png")
    options = parser.parse_args()

    # write the GDS
    library, cell, top = build()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(options.out)
    print(f"array: wrote {options.out}, cell {WIDTH:.2f} x {HEIGHT:.2f} um, "
          f"array {COLUMNS * WIDTH:.2f} x {ROWS * HEIGHT:.2f} um")

    # draw the pictures
    if options.png:
        picture(cell, ROOT / "doc" / "array_cell.png", (8, 4.5), ((-0.2, -0.3), (WIDTH + 0.2, HEIGHT + 0.3)))
        picture(top, ROOT / "doc" / "array16x16.png", (8, 4.5))


if __name__ == "__main__":
    main()
