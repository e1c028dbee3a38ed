"""Small layouts with known answers for the kit-rule tests; writes FOLDER/CASE.gds for every case."""

import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, top="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, size=1.0):
        self.box(ACTIV, left, bottom, left + size, bottom + size)
        self.box(PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)


# latch-up, a 1 um tie at the origin

def nplus_at(gap):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(1 + gap, 0, 2 + gap, 1)
    return drawing


def lu_gap_19():
    return nplus_at(19.0)


def lu_gap_21():
    return nplus_at(21.0)


def lu_gap_21_logic():
    drawing = Drawing("LOGIC")
    drawing.tie(0, 0)
    drawing.nplus(22.0, 0, 23.0, 1)
    return drawing


def lu_long_area():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(2, 0, 40, 1)
    return drawing


def lu_tie_in_nwell():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(NWELL, -2, -2, 3, 3)
    drawing.nplus(6, 0, 7, 1)
    return drawing


def lu_nplus_in_nwell():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(6, 0, 7, 1)
    drawing.box(NWELL, 4, -2, 9, 3)
    return drawing


def lu_three_areas():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(5, 0, 6, 1)
    drawing.nplus(30, 0, 31, 1)
    drawing.nplus(0, 25, 1, 26)
    return drawing


# wide-metal spacing, a wide line at the origin and one neighbour to its right

def neighbour(layer, wide_width, gap, run, neighbour_width=0.2, length=5.0):
    drawing = Drawing()
    drawing.box(layer, 0, 0, wide_width, length)
    drawing.box(layer, wide_width + gap, 0, wide_width + gap + neighbour_width, run)
    return drawing


def m2_gap_023():
    return neighbour(METAL2, 1.0, 0.23, 5.0)


def m2_gap_025():
    return neighbour(METAL2, 1.0, 0.25, 5.0)


def m1_gap_021():
    return neighbour(METAL1, 0.5, 0.21, 5.0, neighbour_width=0.16)


def m1_gap_023():
    return neighbour(METAL1, 0.5, 0.23, 5.0, neighbour_width=0.16)


def m2_run_08():
    return neighbour(METAL2, 1.0, 0.23, 0.8)


def m2_run_12():
    return neighbour(METAL2, 1.0, 0.23, 1.2)


def m2_both_wide():
    return neighbour(METAL2, 1.0, 0.23, 5.0, neighbour_width=1.0)


def m2_narrow_only():
    return neighbour(METAL2, 0.3, 0.23, 5.0)


def m2_one_shape():
    drawing = Drawing()
    drawing.box(METAL2, 0, 0, 1.0, 5.0)
    drawing.box(METAL2, 1.0, 2.0, 4.0, 2.2)
    drawing.box(METAL2, 0.4, 5.0, 0.6, 8.0)
    return drawing


def m3_wide_run_12():
    return neighbour(METAL3, 12.0, 0.5, 12.0, neighbour_width=1.0, length=30.0)


def m3_wide_run_8():
    return neighbour(METAL3, 12.0, 0.5, 8.0, neighbour_width=1.0, length=30.0)


def m3_wide_gap_07():
    return neighbour(METAL3, 12.0, 0.7, 12.0, neighbour_width=1.0, length=30.0)


def tm2_gap_4():
    return neighbour(TOPMETAL2, 6.0, 4.0, 55.0, neighbour_width=2.0, length=60.0)


def tm2_gap_55():
    return neighbour(TOPMETAL2, 6.0, 5.5, 55.0, neighbour_width=2.0, length=60.0)


def tm2_run_40():
    return neighbour(TOPMETAL2, 6.0, 4.0, 40.0, neighbour_width=2.0, length=60.0)


def tm2_in_inductor():
    drawing = neighbour(TOPMETAL2, 6.0, 4.0, 55.0, neighbour_width=2.0, length=60.0)
    drawing.box(IND, -5, -5, 20, 65)
    return drawing


# unequal violations on two layers, one close neighbour and two further ones, in both orders

def layer_pair(close_layer, far_layer):
    drawing = Drawing()
    drawing.box(close_layer, 0, 0, 1.0, 5.0)
    drawing.box(close_layer, 1.2, 0, 1.4, 5.0)
    drawing.box(far_layer, 0, 0, 1.0, 5.0)
    drawing.box(far_layer, 1.23, 0, 1.43, 5.0)
    drawing.box(far_layer, -0.43, 0, -0.23, 5.0)
    return drawing


def order_close_m2():
    return layer_pair(METAL2, METAL3)


def order_close_m3():
    return layer_pair(METAL3, METAL2)


# unreadable and topless layouts

def no_shapes():
    return Drawing()


def two_tops():
    drawing = neighbour(METAL2, 1.0, 0.23, 5.0)
    other = drawing.layout.create_cell("OTHER")
    other.shapes(drawing.layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
    return drawing


CASES = {name: builder for name, builder in list(globals().items())
         if callable(builder) and builder.__module__ == __name__ and name.split("_")[0] in
         ("lu", "m1", "m2", "m3", "tm2", "order", "no", "two")}


def main(folder):
    for name, builder in CASES.items():
        builder().layout.write(f"{folder}/{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
