# ==============================================================================
#  core.py   bit cell, replica cell and 16 x 16 array layout
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

WIDTH   = 3.8     # column pitch, set by the Metal5 plate and its 0.3 um space
HEIGHT  = 5.0     # row pitch, set by TopMetal1 width and space over the MIM
ROWS    = 16
COLUMNS = 16
REPLICA_GAP = 1.0 # replica column offset, so its own VSS contacts clear column 15's
ACTIVE_RWL  = 8   # replica rows 0 to 7 pull RBL down

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25
PIN_PURPOSE   = 2

# ------------------------------------------------------------------------------
#  Front end, shared by both cells
# ------------------------------------------------------------------------------

# Local coordinates in um. The cell's x = 0 side holds the VSS contacts and the
# substrate tie, and the x = WIDTH side the wordline contact; both are centred
# on the edge, so mirrored neighbours share them.
FRONT = {
    "Activ": [
        (-0.15, 0.25, 0.95, 0.55), (0.35, 0.25, 0.95, 1.12),    # PD1 and its VSS arm
        (0.35, 1.12, 0.57, 1.39), (0.35, 1.39, 0.65, 1.69),     # PG1 and BL contact
        (1.75, 0.25, 2.05, 0.55), (1.825, 0.55, 1.975, 0.82),   # PU1
        (1.75, 0.82, 2.05, 1.12),
        (3.00, 0.82, 3.30, 1.12), (3.00, 1.12, 3.22, 1.39),     # PG2
        (3.00, 1.39, 3.30, 1.69),
        (-0.15, 1.90, 0.95, 2.20), (0.35, 1.90, 0.95, 2.77),    # PD2 and its VSS arm
        (1.75, 1.90, 2.05, 2.20), (1.825, 2.20, 1.975, 2.47),   # PU2
        (1.75, 2.47, 2.05, 2.77),
        (-0.15, 3.05, 0.15, 3.50),                              # substrate tie
        (1.75, 3.05, 2.05, 3.50),                               # well tie
    ],
    "pSD":   [(1.50, 0.07, 2.30, 2.95), (-0.25, 2.95, 0.25, 3.60)],
    "NWell": [(1.44, -0.10, 2.36, HEIGHT)],
    "GatPoly": [
        (0.17, 0.62, 2.75, 0.75), (2.45, 0.535, 2.75, 0.835),   # gate of inverter 1, net QB
        (0.17, 2.27, 2.155, 2.40), (1.15, 2.00, 1.45, 2.30),    # gate of inverter 2, net Q
    ],
    "Cont": [
        (-0.08, 0.32, 0.08, 0.48),                              # VSS of PD1
        (0.57, 0.89, 0.73, 1.05), (1.82, 0.89, 1.98, 1.05),     # Q
        (0.42, 1.46, 0.58, 1.62),                               # BL
        (1.82, 0.32, 1.98, 0.48),                               # VDD of PU1
        (3.07, 0.89, 3.23, 1.05), (3.07, 1.46, 3.23, 1.62),     # BLB and QB of PG2
        (2.52, 0.605, 2.68, 0.765), (1.22, 2.07, 1.38, 2.23),   # gate contacts
        (-0.08, 1.97, 0.08, 2.13),                              # VSS of PD2
        (1.82, 1.97, 1.98, 2.13),                               # VDD of PU2
        (0.57, 2.54, 0.73, 2.70), (1.82, 2.54, 1.98, 2.70),     # QB
        (-0.08, 3.12, 0.08, 3.28), (1.82, 3.12, 1.98, 3.28),    # ties
        (3.72, 1.175, 3.88, 1.335),                             # wordline
    ],
    "Metal1": [
        (-0.15, 0.25, 0.15, 0.55), (1.75, 0.25, 2.05, 0.55),    # VSS and VDD, bottom
        (0.50, 0.82, 2.05, 1.12), (1.15, 0.82, 1.45, 2.28),     # Q
        (0.35, 1.39, 0.80, 1.69), (3.00, 0.82, 3.30, 1.12),     # BL and BLB
        (2.45, 0.535, 2.75, 2.77), (0.50, 2.47, 2.75, 2.77),    # QB
        (2.45, 1.39, 3.30, 1.69),
        (-0.15, 1.90, 0.15, 2.20), (1.75, 1.90, 2.05, 2.20),    # VSS and VDD, top
        (-0.15, 3.05, 0.15, 3.35), (1.75, 3.05, 2.05, 3.35),    # ties
        (3.65, 1.105, 3.95, 1.405),                             # wordline
    ],
    "Via1": [
        (-0.095, 0.305, 0.095, 0.495), (1.805, 0.305, 1.995, 0.495),
        (-0.095, 1.955, 0.095, 2.145), (1.805, 1.955, 1.995, 2.145),
        (3.055, 0.875, 3.245, 1.065),
        (1.205, 1.50, 1.395, 1.69), (2.505, 1.95, 2.695, 2.14),
        (-0.095, 3.105, 0.095, 3.295), (1.805, 3.105, 1.995, 3.295),
        (3.705, 1.16, 3.895, 1.35),
    ],
    "Metal2": [
        (-0.10, 0, 0.10, HEIGHT),                               # VSS
        (1.15, 1.45, 1.45, 4.58),                               # Q riser
        (1.75, 0, 2.05, HEIGHT),                                # VDD
        (2.45, 1.90, 2.75, 4.58),                               # QB riser
        (3.05, 0, 3.35, HEIGHT),                                # BLB
        (3.65, 1.00, 3.95, 1.50),                               # wordline
    ],
}

# Risers from Metal2 to Metal5, both held 0.99 um clear of the MIM for Via4
RISERS = [(1.205, 4.29, 1.395, 4.48), (2.505, 4.29, 2.695, 4.48)]
RISER_PADS = [(1.15, 4.13, 1.45, 4.64), (2.45, 4.13, 2.75, 4.64)]

# ------------------------------------------------------------------------------
#  Coupling capacitor
# ------------------------------------------------------------------------------

MIM_W, MIM_L = 2.3, 2.6
MIM        = (0.75, 0.70, 0.75 + MIM_W, 0.70 + MIM_L)
PLATE      = (0.15, 0.10, 3.65, 3.90)       # Metal5 bottom plate, 0.6 um round the MIM
VMIM       = (1.69, 2.52, 2.11, 2.94)
TOP_METAL  = (1.08, 2.10, 2.72, 5.08)       # 1.64 um wide, 2.02 um from the next row's


def top_plate_layers(node_at_left):
    """Metal5, Vmim, TopVia1 and TopMetal1. node_at_left puts the top plate on the left riser."""
    if node_at_left:
        island, tab, via = (1.15, 4.14, 2.21, 4.76), (2.45, 3.90, 2.75, 4.58), (1.69, 4.24, 2.11, 4.66)
    else:
        island, tab, via = (1.78, 4.14, 2.75, 4.76), (1.15, 3.90, 1.45, 4.58), (1.88, 4.24, 2.30, 4.66)
    return {"Metal5": [PLATE, tab, island], "MIM": [MIM], "Vmim": [VMIM],
            "TopVia1": [via], "TopMetal1": [TOP_METAL]}


def draw(cell, layers, shapes):
    for name, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layers[name]).insert(db.DBox(*box))


def label(cell, layout, metal, text, x, y):
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.DText(text, x, y))
    cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))


def risers(cell, layers):
    for via, pad in zip(RISERS, RISER_PADS):
        for name in ("Via2", "Via3", "Via4"):
            cell.shapes(layers[name]).insert(db.DBox(*via))
        for name in ("Metal3", "Metal4"):
            cell.shapes(layers[name]).insert(db.DBox(*pad))

# ------------------------------------------------------------------------------
#  Bit cell
# ------------------------------------------------------------------------------

def bitcell(layout, layers):
    cell = layout.create_cell("bitcell")
    draw(cell, layers, FRONT)
    draw(cell, layers, {
        "GatPoly": [(0.17, 1.19, 3.95, 1.32), (3.65, 1.105, 3.95, 1.405)],
        "Via1":    [(0.555, 1.445, 0.745, 1.635)],
        "Metal2":  [(0.50, 0, 0.80, HEIGHT)],
        "Via2":    [(3.705, 1.16, 3.895, 1.35)],
        "Metal3":  [(0, 1.08, 3.95, 1.43)],
    })
    risers(cell, layers)
    draw(cell, layers, top_plate_layers(node_at_left=True))
    label(cell, layout, "Metal2", "BL", 0.65, 0.2)
    label(cell, layout, "Metal2", "BLB", 3.2, 0.2)
    label(cell, layout, "Metal3", "WL", 0.5, 1.255)
    label(cell, layout, "Metal2", "VDD", 1.9, 0.2)
    label(cell, layout, "Metal2", "VSS", 0.0, 4.8)
    return cell

# ------------------------------------------------------------------------------
#  Replica cell
# ------------------------------------------------------------------------------

# The replica reads through the right pass gate, next to the outer wordline
# contact. The left pass gate is the dummy, with its gate poly cut off and tied
# to VSS on the x = 0 side, and the left node held at VDD. The MIM's top plate
# moves to the right riser, so it stays on the node that reads 0.
def replica_cell(layout, layers):
    cell = layout.create_cell("replica_cell")
    draw(cell, layers, FRONT)
    draw(cell, layers, {
        "GatPoly": [(-0.15, 1.19, 0.75, 1.32), (-0.15, 1.105, 0.15, 1.405),
                    (2.82, 1.19, 3.95, 1.32), (3.65, 1.105, 3.95, 1.405)],
        "Cont":    [(-0.08, 1.175, 0.08, 1.335)],
        "Metal1":  [(-0.15, 1.105, 0.15, 2.20), (0.65, 1.39, 1.15, 1.69)],
        "Via1":    [(1.805, 0.875, 1.995, 1.065)],
    })
    risers(cell, layers)
    draw(cell, layers, top_plate_layers(node_at_left=False))
    label(cell, layout, "Metal2", "RBL", 3.2, 0.2)
    label(cell, layout, "Metal2", "RWL", 3.8, 1.25)
    label(cell, layout, "Metal2", "VDD", 1.9, 0.2)
    label(cell, layout, "Metal2", "VSS", 0.0, 4.8)
    return cell

# ------------------------------------------------------------------------------
#  Array
# ------------------------------------------------------------------------------

def placement(column, row):
    """Odd columns are mirrored, so each pair shares its VSS edge or its wordline edge."""
    y = row * HEIGHT
    if column % 2:
        return db.DCplxTrans(1, 180, True, (column + 1) * WIDTH, y)
    return db.DCplxTrans(1, 0, False, column * WIDTH, y)


def array(layout, layers, bit, replica):
    cell = layout.create_cell("array")
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell.insert(db.DCellInstArray(bit.cell_index(), placement(column, row)))
        cell.insert(db.DCellInstArray(replica.cell_index(),
                                      db.DCplxTrans(1, 0, False, COLUMNS * WIDTH + REPLICA_GAP, row * HEIGHT)))

    replica_x = COLUMNS * WIDTH + REPLICA_GAP
    outer = replica_x + WIDTH
    top = ROWS * HEIGHT

    # Supply straps across the top
    vss_lines = [column * WIDTH for column in range(0, COLUMNS + 1, 2)] + [replica_x]
    vdd_lines = [column * WIDTH + 1.9 for column in range(COLUMNS)] + [replica_x + 1.9]
    shapes = {"Metal2": [], "Via2": [], "Metal3": []}
    for x in vss_lines:
        shapes["Metal2"].append((x - 0.15, top - 0.1, x + 0.15, top + 1.0))
        shapes["Via2"].append((x - 0.095, top + 0.6, x + 0.095, top + 0.79))
    for x in vdd_lines:
        shapes["Metal2"].append((x - 0.15, top - 0.1, x + 0.15, top + 2.0))
        shapes["Via2"].append((x - 0.095, top + 1.6, x + 0.095, top + 1.79))
    shapes["Metal3"] += [(-0.3, top + 0.5, outer + 0.9, top + 0.9), (-0.3, top + 1.5, outer + 0.9, top + 1.9)]

    # Replica wordline outside the replica column, rows 0 to 7, and VSS for the
    # gates of rows 8 to 15. The line sits 0.9 um from RBL, as the next column's
    # BLB does from a BLB.
    split = ACTIVE_RWL * HEIGHT
    line = outer + 0.6
    shapes["Metal2"] += [(line - 0.15, 1.0, line + 0.15, split - HEIGHT + 1.5),
                         (line - 0.15, split + 1.0, line + 0.15, top - HEIGHT + 1.5)]
    shapes["Metal2"] += [(outer - 0.15, row * HEIGHT + 1.0, line, row * HEIGHT + 1.5) for row in range(ROWS)]
    shapes["Metal3"].append((replica_x - 0.15, split + 2.45, line + 0.15, split + 2.75))
    shapes["Via2"] += [(replica_x - 0.095, split + 2.505, replica_x + 0.095, split + 2.695),
                       (line - 0.095, split + 2.505, line + 0.095, split + 2.695)]
    draw(cell, layers, shapes)

    # Ports
    for column in range(COLUMNS):
        mirrored = column % 2
        bl = column * WIDTH + (WIDTH - 0.65 if mirrored else 0.65)
        blb = column * WIDTH + (WIDTH - 3.2 if mirrored else 3.2)
        label(cell, layout, "Metal2", f"BL{column}", bl, 0.2)
        label(cell, layout, "Metal2", f"BLB{column}", blb, 0.2)
    for row in range(ROWS):
        label(cell, layout, "Metal3", f"WL{row}", 1.0, row * HEIGHT + 1.255)
    label(cell, layout, "Metal2", "RWL", line, 1.25)
    label(cell, layout, "Metal2", "RBL", replica_x + 3.2, 0.2)
    label(cell, layout, "Metal3", "VSS", 1.0, top + 0.7)
    label(cell, layout, "Metal3", "VDD", 1.0, top + 1.7)
    return cell

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for top in ("bitcell", "replica_cell", "array"):
        layout = db.Layout()
        layout.dbu = 0.001
        layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
        bit = bitcell(layout, layers) if top in ("bitcell", "array") else None
        replica = replica_cell(layout, layers) if top in ("replica_cell", "array") else None
        if top == "array":
            array(layout, layers, bit, replica)
        layout.write(str(folder / f"{top}.gds"))


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
