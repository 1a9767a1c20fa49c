# Edeon column periphery layout

import argparse
import pathlib

import klayout.db as db

from edeon_unit import (CONTACT, HALF, VIA, DIFF_SPACE, POLY_SPACE, ENDCAP, CONTACT_TO_GATE, DIFF_ENCLOSURE,
                        TAP_ENCLOSURE, POLY_CONTACT_TO_PDIFF, POLY_ENCLOSURE, POLY_ENCLOSURE_END,
                        MET_SPACE, NWELL_TO_NDIFF, NWELL_OVER_PDIFF, IMPLANT_OVER_DIFF, NPC_OVER_CONTACT,
                        LAYERS, SIZES, Geometry)

# Device sizes, W and L in um, as in cells/edeon_write_driver.spice,
# cells/edeon_sense_amp.spice and cells/edeon_dout.spice
PULL = (4.0, 6.0)           # pull_bl and pull_blb, pull_enable
HOLD = (1.0, 1.5)           # hold_bl and hold_blb, hold_enable
ISOLATE = 0.64
TAIL = 0.84
INPUT = (1.0, 0.7)
LATCH_DOWN = (0.6, 0.3)
LOGIC = 0.42
WIDE_UP = 0.84              # enable_up and data_up
DRIVER_UP = 1.0

# Rules beyond the unit's, in nm
POLY_CONTACT_TO_NDIFF = 190
LI_END = 80
MET1_PAD = (370, 230)       # mcon pad that holds the met1 area
VIA_PAD = (260, 330)
RAIL = 170                  # half height of a met1 rail
WIRE = 170                  # li and met2 wires
LINE = 230                  # met1 wires and global lines
TAP_HALF = HALF + TAP_ENCLOSURE
END = DIFF_ENCLOSURE + CONTACT + CONTACT_TO_GATE        # end region of a strip
EDGE_CONTACT = 360          # gate contact centre beyond a diffusion edge
LEVEL = 440                 # pitch of contact levels between a row's strips
PITCH = 680                 # gate pitch of logic rows: an li wire passes between gate pads
FOLD_PITCH = 480            # gate pitch of the folded write devices

WIDTH = Geometry(SIZES).width
AXIS = WIDTH // 2
BITLINE = Geometry(SIZES).bitline_x

# Matching
# The amplifier's matched pairs stand as mirror images about the axis, with their
# gates across the width so that the current runs down in both halves: the
# isolation pfets, the input pair and the latch nfets. Each row of them has a dummy
# at both ends, its gates on the row's rail and both its sides tied to it. bl and
# blb come down in met2 under the unit's bitlines and turn in to the isolation
# sources by mirrored met1 straps. The cross-coupling of the latch and the sense
# outputs' wires down to the output latch are the only parts that are not mirrored;
# their two nets carry the same length of wire.


def nm(um):
    return int(round(um * 1000))


def on_grid(value):
    return value - value % 5


def mirror(x):
    return WIDTH - x


class Periphery:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.top = self.layout.create_cell("edeon_io")
        self.diffusion = {"n": db.Region(), "p": db.Region(), "ptap": db.Region(), "ntap": db.Region()}
        self.devices = 0
        self.dummies = 0

    # Primitives

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def diff(self, kind, x0, y0, x1, y1):
        self.box("diff", x0, y0, x1, y1)
        self.diffusion[kind].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def licon(self, x, y):
        self.box("licon", x - HALF, y - HALF, x + HALF, y + HALF)

    def mcon(self, x, y, pad=True):
        self.box("mcon", x - HALF, y - HALF, x + HALF, y + HALF)
        if pad:
            self.box("met1", x - MET1_PAD[0] // 2, y - MET1_PAD[1] // 2, x + MET1_PAD[0] // 2, y + MET1_PAD[1] // 2)

    def via(self, x, y):
        self.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        for name in ("met1", "met2"):
            self.box(name, x - VIA_PAD[0] // 2, y - VIA_PAD[1] // 2, x + VIA_PAD[0] // 2, y + VIA_PAD[1] // 2)

    def gate_contact(self, x, y):
        """Poly pad with its contact, npc and li pad, centred on x, y."""
        self.box("poly", x - HALF - POLY_ENCLOSURE, y - HALF - POLY_ENCLOSURE_END,
                 x + HALF + POLY_ENCLOSURE, y + HALF + POLY_ENCLOSURE_END)
        self.licon(x, y)
        self.box("npc", x - HALF - NPC_OVER_CONTACT, y - HALF - NPC_OVER_CONTACT,
                 x + HALF + NPC_OVER_CONTACT, y + HALF + NPC_OVER_CONTACT)
        self.box("li", x - HALF, y - HALF - LI_END, x + HALF, y + HALF + LI_END)

    def hwire(self, name, x0, x1, y, width):
        self.box(name, x0, y - width // 2, x1, y + width // 2)

    def vwire(self, name, x, y0, y1, width):
        self.box(name, x - width // 2, y0, x + width // 2, y1)

    def column_contacts(self, x, y0, y1):
        """Contacts down a region of a horizontal strip, under one li stripe; returns the stripe's ends."""
        count = max(1, (y1 - y0 - 2 * 60 - CONTACT) // (2 * CONTACT) + 1)
        first = on_grid(y0 + (y1 - y0 - (2 * count - 1) * CONTACT) // 2)
        for index in range(count):
            self.box("licon", x - HALF, first + 2 * CONTACT * index, x + HALF, first + 2 * CONTACT * index + CONTACT)
        bottom, top = first - LI_END, first + (2 * count - 1) * CONTACT + LI_END
        self.box("li", x - HALF, bottom, x + HALF, top)
        return bottom, top

    def row_contacts(self, x0, x1, y):
        """Contacts across a region of a vertical stack, under one li stripe; returns their x."""
        count = max(1, (x1 - x0 - 2 * 60 - CONTACT) // (2 * CONTACT) + 1)
        first = on_grid(x0 + (x1 - x0 - (2 * count - 1) * CONTACT) // 2)
        xs = [first + 2 * CONTACT * index + HALF for index in range(count)]
        for x in xs:
            self.licon(x, y)
        self.box("li", xs[0] - HALF - LI_END, y - HALF, xs[-1] + HALF + LI_END, y + HALF)
        return xs

    def strip(self, kind, y0, width, gates, regions, ends=(END, END)):
        """Horizontal diffusion under vertical gates at the given x; contacted regions are named.

        Returns the x of each region's contacts and the li stripe's ends in y.
        """
        left = gates[0] - 75 - ends[0]
        right = gates[-1] + 75 + ends[1]
        self.diff(kind, left, y0, right, y0 + width)
        xs = [left + DIFF_ENCLOSURE + HALF]
        xs += [(a + b) // 2 for a, b in zip(gates, gates[1:])]
        xs += [right - DIFF_ENCLOSURE - HALF]
        stripes = {}
        for x, net in zip(xs, regions):
            if net:
                stripes[x] = self.column_contacts(x, y0, y0 + width)
        self.devices += len(gates)
        return xs, stripes

    def tap_rail(self, kind, y, net, label=False):
        """Tap strip under a full-width met1 rail."""
        x0, x1 = 270, WIDTH - 270
        self.box("tap", x0, y - TAP_HALF, x1, y + TAP_HALF)
        self.diffusion[kind].insert(db.Box(x0, y - TAP_HALF, x1, y + TAP_HALF))
        count = (x1 - x0 - 2 * 60 - CONTACT) // (2 * CONTACT) + 1
        first = on_grid((x0 + x1) // 2 - (count - 1) * CONTACT)
        for index in range(count):
            self.licon(first + 2 * CONTACT * index, y)
            if index % 2 == 0:
                self.mcon(first + 2 * CONTACT * index, y, pad=False)
        self.box("li", x0 + 40, y - HALF, x1 - 40, y + HALF)
        self.box("met1", 0, y - RAIL, WIDTH, y + RAIL)
        if label:
            self.top.shapes(self.layer["met1_label"]).insert(db.Text(net, db.Trans(WIDTH // 2, y)))
        return y

    def line(self, net, y):
        """Global line across the whole width, in met1."""
        self.box("met1", 0, y - LINE // 2, WIDTH, y + LINE // 2)
        self.top.shapes(self.layer["met1_label"]).insert(db.Text(net, db.Trans(WIDTH // 2, y)))

    def label2(self, net, x, y):
        self.top.shapes(self.layer["met2_label"]).insert(db.Text(net, db.Trans(x, y)))

    # Sections, from the top edge down

    def write_pulls(self):
        """pull_bl, pull_blb and pull_enable, folded; the bitline pair under the unit's bitlines."""
        self.gate_y = -400
        top = self.gate_y - HALF - POLY_CONTACT_TO_PDIFF - 40
        width = nm(PULL[0]) // 2
        bottom = top - width
        pulls = []
        # Fold each bitline device into two 2 um fingers about its bitline contact.
        for bitline in (BITLINE, mirror(BITLINE)):
            gates = [bitline - FOLD_PITCH // 2, bitline + FOLD_PITCH // 2]
            xs, stripes = self.strip("n", bottom, width, gates, ["pull", "bl", "pull"])
            pulls += [xs[0], xs[2]]
            for x in gates:
                self.box("poly", x - 75, bottom - ENDCAP, x + 75, top + ENDCAP)
            self.box("poly", gates[0] - 75, top + ENDCAP, gates[1] + 75, self.gate_y + HALF + POLY_ENCLOSURE_END)
            self.gate_contact(bitline, self.gate_y)
            self.mcon(bitline, self.gate_y)
            # bitline contact up to the met2 bitline
            middle = (top + bottom) // 2
            self.mcon(bitline, middle, pad=False)
            self.via(bitline, middle)
        # pull_enable, four 1.5 um fingers centred on the axis
        bar = bottom - 300
        enable_top = bar - 270
        enable_width = nm(PULL[1]) // 4
        enable_bottom = enable_top - enable_width
        gates = [AXIS - 720, AXIS - 240, AXIS + 240, AXIS + 720]
        xs, stripes = self.strip("n", enable_bottom, enable_width, gates, ["vss", "pull", "vss", "pull", "vss"])
        pulls += [xs[1], xs[3]]
        # Join the pull nodes in li between the rows.
        for x in pulls[:4]:
            self.box("li", x - HALF, bar - HALF, x + HALF, bottom + 60)
        for x in pulls[4:]:
            self.box("li", x - HALF, stripes[x][0], x + HALF, bar + HALF)
        self.box("li", min(pulls) - HALF, bar - HALF, max(pulls) + HALF, bar + HALF)
        # we_en gates joined below the row, contacted at both ends
        contact_y = enable_bottom - EDGE_CONTACT - 40
        ends = (1400, mirror(1400))
        for x in gates:
            self.box("poly", x - 75, enable_bottom - ENDCAP, x + 75, enable_top + ENDCAP)
        self.box("poly", ends[0] - 135, contact_y - HALF - POLY_ENCLOSURE_END, ends[1] + 135, enable_bottom - ENDCAP)
        for x in ends:
            self.gate_contact(x, contact_y)
            self.mcon(x, contact_y, pad=False)
        self.we_en_y = contact_y
        self.line("we_en", contact_y)
        # vss rail, with the pull_enable sources down to it in li
        self.vss_write = contact_y - HALF - POLY_CONTACT_TO_PDIFF - 20 - TAP_HALF
        self.tap_rail("ptap", self.vss_write, "vss", label=True)
        for x in (xs[0], xs[2], xs[4]):
            self.box("li", x - HALF, self.vss_write, x + HALF, stripes[x][0])
        print(f"edeon_io: write pull-downs, 2 x 2 um on each bitline and 4 x 1.5 um on we_en")

    def logic_row(self, top_rail, down, gates, n_width, p_width, levels, n_strips, p_strips):
        """A row of shared gates between an n strip and a p strip, gate pads on their own levels.

        With down true, the n strip hangs under a vss rail at top_rail and the p strip
        sits above the vdd rail below it; otherwise the p strip hangs under a vdd rail.
        Returns the y of the strips' centres, of each level and of the far rail.
        """
        first_width, second_width = (n_width, p_width) if down else (p_width, n_width)
        first_top = top_rail - TAP_HALF - DIFF_SPACE
        first_bottom = first_top - first_width
        level_ys = [first_bottom - EDGE_CONTACT - LEVEL * index for index in range(levels)]
        second_top = level_ys[-1] - EDGE_CONTACT
        second_bottom = second_top - second_width
        far_rail = second_bottom - DIFF_SPACE - TAP_HALF
        n_box = (first_bottom, first_top) if down else (second_bottom, second_top)
        p_box = (second_bottom, second_top) if down else (first_bottom, first_top)
        result = {"levels": level_ys, "rail": far_rail, "n": {}, "p": {}}
        for kind, strips, (y0, y1) in (("n", n_strips, n_box), ("p", p_strips, p_box)):
            for indices, regions, ends, *narrow in strips:
                # A narrower strip keeps to the side of the gate pads.
                low, high = y0, y1
                if narrow:
                    low, high = (y1 - narrow[0], y1) if (kind == "p") == down else (y0, y0 + narrow[0])
                xs, stripes = self.strip(kind, low, high - low, [gates[i] for i in indices], regions, ends)
                for x, net in zip(xs, regions):
                    if net:
                        result[kind].setdefault(net, []).append((x, stripes[x]))
            result[kind + "_y"] = (y0 + y1) // 2
            result[kind + "_box"] = (y0, y1)
        low, high = min(n_box[0], p_box[0]), max(n_box[1], p_box[1])
        for x in gates:
            self.box("poly", x - 75, low - ENDCAP, x + 75, high + ENDCAP)
        self.box("npc", gates[0] - HALF - NPC_OVER_CONTACT, level_ys[-1] - HALF - NPC_OVER_CONTACT,
                 gates[-1] + HALF + NPC_OVER_CONTACT, level_ys[0] + HALF + NPC_OVER_CONTACT)
        return result

    def pad(self, x, y, to=None):
        """Gate pad on a level, and its met1 out to x = to."""
        self.gate_contact(x, y)
        self.mcon(x, y)
        if to is not None:
            self.hwire("met1", min(x, to), max(x, to), y, LINE)

    def rail_li(self, row, kind, net, rail_y):
        """Regions of a supply net down or up to their tap in li."""
        for x, (y0, y1) in row[kind].get(net, []):
            self.box("li", x - HALF, min(y0, rail_y), x + HALF, max(y1, rail_y))

    def exit_li(self, row, kind, net, y, index=0):
        """li of a region out to a level at y; returns the region's x."""
        x, (y0, y1) = row[kind][net][index]
        self.box("li", x - HALF, min(y0, y - HALF - LI_END), x + HALF, max(y1, y + HALF + LI_END))
        return x

    def write_logic(self):
        """Enable and data inverters between the vss rail of the pull-downs and the first vdd rail."""
        gates = [AXIS - PITCH // 2, AXIS + PITCH // 2]          # we_en, din
        row = self.logic_row(self.vss_write, True, gates, nm(LOGIC), nm(WIDE_UP), 2,
                             [((0, 1), ["enable_b", "vss", "din_b"], (390, 390))],
                             [((0, 1), ["enable_b", "vdd", "din_b"], (390, 390))])
        levels = row["levels"]
        self.rail_li(row, "n", "vss", self.vss_write)
        self.vdd_write = self.tap_rail("ntap", row["rail"], "vdd", label=True)
        self.rail_li(row, "p", "vdd", self.vdd_write)
        # outputs across the row in li
        for net in ("enable_b", "din_b"):
            x, (y0, y1) = row["n"][net][0]
            self.box("li", x - HALF, row["p"][net][0][1][0], x + HALF, y1)
        # din from the right edge line, we_en from its line through met2
        self.din_x = WIDTH - 140
        self.pad(gates[1], levels[0], to=self.din_x)
        self.via(self.din_x, levels[0])
        self.pad(gates[0], levels[1], to=1730)
        self.via(1730, levels[1])
        self.via(1730, self.we_en_y)
        self.vwire("met2", 1730, levels[1], self.we_en_y, WIRE)
        # din_b up to the left pull-down gates, din to the right ones
        x = row["n"]["din_b"][0][0]
        self.mcon(x, row["n_y"], pad=False)
        self.via(x, row["n_y"])
        self.via(x, self.gate_y)
        self.vwire("met2", x, row["n_y"], self.gate_y, WIRE)
        self.hwire("met1", BITLINE, x, self.gate_y, LINE)
        self.via(self.din_x, self.gate_y)
        self.hwire("met1", mirror(BITLINE), self.din_x, self.gate_y, LINE)
        self.enable_b = (row["p"]["enable_b"][0][0], row["p_y"])
        self.mcon(*self.enable_b, pad=False)
        self.via(*self.enable_b)
        print(f"edeon_io: enable and data inverters")

    def hold(self):
        """hold_enable as two 0.75 um fingers, then hold_bl and hold_blb, sharing hold on the axis."""
        gates = [AXIS - FOLD_PITCH // 2, AXIS + FOLD_PITCH // 2]
        enable_top = self.vdd_write - TAP_HALF - DIFF_SPACE
        enable_width = nm(HOLD[1]) // 2
        enable_bottom = enable_top - enable_width
        xs, stripes = self.strip("p", enable_bottom, enable_width, gates, ["vdd", "hold", "vdd"])
        for x in (xs[0], xs[2]):
            self.box("li", x - HALF, stripes[x][0], x + HALF, self.vdd_write)
        # enable_b gates joined below, contacted under the enable inverter's output
        contact_x, contact_y = self.enable_b[0], enable_bottom - EDGE_CONTACT - 40
        for x in gates:
            self.box("poly", x - 75, enable_bottom - ENDCAP, x + 75, enable_top + ENDCAP)
        self.box("poly", contact_x - 135, contact_y - HALF - POLY_ENCLOSURE_END, gates[1] + 75, enable_bottom - ENDCAP)
        self.pad(contact_x, contact_y)
        self.via(contact_x, contact_y)
        self.vwire("met2", contact_x, contact_y, self.enable_b[1], WIRE)
        hold_top = contact_y - HALF - POLY_ENCLOSURE_END - POLY_SPACE - ENDCAP
        hold_width = nm(HOLD[0])
        hold_bottom = hold_top - hold_width
        hxs, hstripes = self.strip("p", hold_bottom, hold_width, gates, ["bl", "hold", "blb"])
        self.box("li", AXIS - HALF, hstripes[AXIS][0], AXIS + HALF, stripes[AXIS][1])
        # bitline regions out to the bitlines
        middle = (hold_top + hold_bottom) // 2
        for x, bitline in ((hxs[0], BITLINE), (hxs[2], mirror(BITLINE))):
            self.mcon(x, middle)
            self.hwire("met1", min(x, bitline), max(x, bitline), middle, LINE)
            self.via(bitline, middle)
        # Cross the gates to the bitlines: blb gate on the left, bl gate on the right.
        levels = [hold_bottom - EDGE_CONTACT, hold_bottom - EDGE_CONTACT - LEVEL]
        for x in gates:
            self.box("poly", x - 75, hold_bottom - ENDCAP, x + 75, hold_top + ENDCAP)
        self.box("poly", gates[1] - 75, levels[0], gates[1] + 75, hold_bottom - ENDCAP)
        self.box("poly", gates[0] - 75, levels[1], gates[0] + 75, hold_bottom - ENDCAP)
        self.pad(gates[1], levels[0], to=BITLINE)
        self.via(BITLINE, levels[0])
        self.pad(gates[0], levels[1], to=mirror(BITLINE))
        self.via(mirror(BITLINE), levels[1])
        self.hold_bottom = levels[1]
        self.hold_npc = (gates[0] - 185, levels[0] + 185)
        print(f"edeon_io: hold devices, enable as 2 x 0.75 um")

    def dummy_stack(self, kind, center, width, span, contact_ys, gate_ys, outer, pad_y):
        """A dummy beside a matched row: the row's gates over its own diffusion, all on one rail.

        span is (bottom, top) of its diffusion, contact_ys the rows of its contacts and
        gate_ys (y0, y1) of its gates; outer is -1 or 1, the side away from the matched
        devices, where a poly strip joins the gates down to a pad under the diffusion.
        """
        x0, x1 = center - width // 2, center + width // 2
        self.diff(kind, x0, span[0], x1, span[1])
        for y in contact_ys:
            self.licon(center, y)
        strip = (x0 - 225, x0 - 75) if outer < 0 else (x1 + 75, x1 + 225)
        for y0, y1 in gate_ys:
            self.box("poly", min(strip[0], x0 - ENDCAP), y0, max(strip[1], x1 + ENDCAP), y1)
        pad_x = x0 + 90 if outer < 0 else x1 - 90
        self.box("poly", strip[0], pad_y - HALF - POLY_ENCLOSURE_END, strip[1], max(y1 for y0, y1 in gate_ys))
        self.box("poly", min(strip[0], pad_x - 135), pad_y - HALF - POLY_ENCLOSURE_END,
                 max(strip[1], pad_x + 135), pad_y + HALF + POLY_ENCLOSURE_END)
        self.licon(pad_x, pad_y)
        self.box("npc", pad_x - 185, pad_y - 185, pad_x + 185, pad_y + 185)
        self.box("li", center - HALF, pad_y - HALF, center + HALF, max(contact_ys) + HALF + LI_END)
        self.box("li", min(center, pad_x) - HALF, pad_y - HALF - LI_END, max(center, pad_x) + HALF, pad_y + HALF + LI_END)
        self.dummies += len(gate_ys)
        return center

    def isolation(self):
        """Isolation pfets from the bitlines to the amplifier inputs, a mirror pair with dummies.

        Matched: isolate_one and isolate_zero. Each has its gate across the current, which
        runs down from the bitline at the top to the input at the bottom in both, so the
        mirror about the axis keeps the current direction. A dummy with the same gate
        stands outside each, 0.47 um from it.
        """
        self.isolate_y = self.hold_bottom - LINE // 2 - MET_SPACE - 300
        self.line("isolate", self.isolate_y)
        width = nm(ISOLATE)
        top = self.isolate_y - 300
        source = (top - END, top)
        gate = (source[0] - 150, source[0])
        drain = (gate[0] - END, gate[0])
        self.input_x = (self.pair_x + 500 + POLY_CONTACT_TO_NDIFF + HALF, mirror(self.pair_x + 500 + POLY_CONTACT_TO_NDIFF + HALF))
        for center, bitline, input_x in ((self.pair_x, BITLINE, self.input_x[0]), (mirror(self.pair_x), mirror(BITLINE), self.input_x[1])):
            x0, x1 = center - width // 2, center + width // 2
            self.diff("p", x0, drain[0], x1, source[1])
            y = top - DIFF_ENCLOSURE - HALF
            self.row_contacts(x0, x1, y)
            self.mcon(center, y)
            self.hwire("met1", min(bitline, center), max(bitline, center), y, LINE)
            self.via(bitline, y)
            self.vwire("met2", bitline, y, 0, WIRE)
            ys = drain[0] + DIFF_ENCLOSURE + HALF
            self.row_contacts(x0, x1, ys)
            self.mcon(center, ys)
            self.hwire("met1", min(input_x, center), max(input_x, center), ys, LINE)
            self.via(input_x, ys)
            self.devices += 1
        self.input_top = drain[0] + DIFF_ENCLOSURE + HALF
        # isolate gate across both, contacted on the axis
        left, right = self.pair_x - width // 2 - ENDCAP, mirror(self.pair_x - width // 2 - ENDCAP)
        self.box("poly", left, gate[0], right, gate[1])
        self.box("poly", AXIS - 75, gate[1], AXIS + 75, self.isolate_y)
        self.gate_contact(AXIS, self.isolate_y)
        self.mcon(AXIS, self.isolate_y, pad=False)
        self.box("npc", self.hold_npc[0], self.isolate_y - 185, mirror(self.hold_npc[0]), self.hold_npc[1])
        # dummies, gate and both sides on vdd
        dummy_x = self.pair_x - width // 2 - ENDCAP - POLY_SPACE - ENDCAP - nm(LOGIC) // 2
        pad_y = drain[0] - POLY_CONTACT_TO_PDIFF - HALF
        self.vdd_isolate = pad_y - HALF - POLY_CONTACT_TO_PDIFF - 20 - TAP_HALF
        for center, outer in ((dummy_x, -1), (mirror(dummy_x), 1)):
            self.dummy_stack("p", center, nm(LOGIC), (drain[0], top), [top - 125, drain[0] + 125], [gate], outer, pad_y)
            self.box("li", center - HALF, self.vdd_isolate, center + HALF, pad_y)
        self.tap_rail("ntap", self.vdd_isolate, "vdd")
        print(f"edeon_io: isolation pair at x = {self.pair_x / 1000:.3f} and {mirror(self.pair_x) / 1000:.3f} um, with dummies")

    def amplifier(self):
        """Tail, input pair and latch nfets, stacked in two mirrored columns.

        Matched: input_one and input_zero, latch_down_one and latch_down_zero. Each column
        runs from tail at the top through its input gate, an uncontacted inner node and
        its latch gate to its output at the bottom, so the current runs down in both and
        the inner nodes are the same diffusion on both sides. The input pair is not split
        into a cross-quad: the two columns with their dummies fill 4.8 um of the 5.53 um
        pitch at 1 um wide, and two rows of 0.5 um fingers would cross input_one and
        input_zero between the rows, one net over the other, which costs the pair the
        same wiring on both sides that the mirror keeps.
        """
        # vss rail and the tail device under it, sae on the tail gate
        self.vss_sense = self.vdd_isolate - TAP_HALF - 180 - NWELL_TO_NDIFF - TAP_HALF
        self.tap_rail("ptap", self.vss_sense, "vss")
        tail_width = nm(TAIL)
        tail_top = self.vss_sense - TAP_HALF - DIFF_SPACE
        t0, t1 = AXIS - tail_width // 2, AXIS + tail_width // 2
        tail_source = (tail_top - END, tail_top)
        tail_gate = (tail_source[0] - 150, tail_source[0])
        tail_drain = (tail_gate[0] - END, tail_gate[0])
        self.diff("n", t0, tail_drain[0], t1, tail_top)
        y = tail_top - 125
        xs = self.row_contacts(t0, t1, y)
        self.box("li", xs[0] - HALF, y, xs[-1] + HALF, self.vss_sense)
        sae_x = (t0 - POLY_CONTACT_TO_NDIFF - HALF, mirror(t0 - POLY_CONTACT_TO_NDIFF - HALF))
        self.sae_y = (tail_gate[0] + tail_gate[1]) // 2
        self.box("poly", sae_x[0] - 135, tail_gate[0], sae_x[1] + 135, tail_gate[1])
        for x in sae_x:
            self.gate_contact(x, self.sae_y)
            self.mcon(x, self.sae_y, pad=False)
        self.line("sae", self.sae_y)
        tail_y = tail_drain[0] + 125
        self.row_contacts(t0, t1, tail_y)
        self.devices += 1

        # pair columns
        input_w, input_l = map(nm, INPUT)
        latch_w, latch_l = map(nm, LATCH_DOWN)
        top = tail_drain[0] - DIFF_SPACE
        tail_row = (top - END, top)
        input_gate = (tail_row[0] - input_l, tail_row[0])
        node = (input_gate[0] - 325, input_gate[0])
        latch_gate = (node[0] - latch_l, node[0])
        out = (latch_gate[0] - END, latch_gate[0])
        self.input_y = (input_gate[0] + input_gate[1]) // 2
        self.latch_y = (latch_gate[0] + latch_gate[1]) // 2
        self.out_y = out[0] + 125
        tail_contacts = []
        latch_x = []
        for side, center in ((-1, self.pair_x), (1, mirror(self.pair_x))):
            self.diff("n", center - input_w // 2, node[0] + 75, center + input_w // 2, top)
            self.diff("n", center - latch_w // 2, out[0], center + latch_w // 2, node[0] + 75)
            tail_contacts += self.row_contacts(center - input_w // 2, center + input_w // 2, top - 125)
            self.row_contacts(center - latch_w // 2, center + latch_w // 2, self.out_y)
            # input gate, contacted towards the axis
            inner = center - side * input_w // 2
            contact = inner - side * (POLY_CONTACT_TO_NDIFF + HALF)
            outer_end = center + side * (input_w // 2 + ENDCAP)
            self.box("poly", outer_end, input_gate[0], contact - side * 135, input_gate[1])
            self.box("poly", contact - 135, self.input_y - 165, contact + 135, self.input_y + 165)
            self.licon(contact, self.input_y)
            self.box("li", contact - HALF, self.input_y - 165, contact + HALF, self.input_y + 165)
            self.mcon(contact, self.input_y, pad=False)
            self.via(contact, self.input_y)
            # latch gate, contacted under the input gate's contact, clear of the wide diffusion
            contact = self.input_x[0] if side < 0 else self.input_x[1]
            outer_end = center + side * (latch_w // 2 + ENDCAP)
            self.box("poly", outer_end, latch_gate[0], contact - side * 135, latch_gate[1])
            self.gate_contact(contact, self.latch_y)
            self.mcon(contact, self.latch_y)
            latch_x.append(contact)
            self.devices += 2
        for y in (self.input_y, self.latch_y):
            self.box("npc", self.input_x[0] - 185, y - 185, self.input_x[1] + 185, y + 185)
        # tail joined across the columns and up to the tail device
        tail_row_y = top - 125
        self.box("li", tail_contacts[0] - HALF - LI_END, tail_row_y - HALF, tail_contacts[-1] + HALF + LI_END, tail_row_y + HALF)
        self.box("li", AXIS - HALF, tail_row_y, AXIS + HALF, tail_y)
        # inputs down from the isolation drains
        for x in self.input_x:
            self.vwire("met2", x, self.input_y, self.input_top, WIRE)

        # Cross the latch: sense_one_b over the inner nodes, sense_zero_b under the outputs.
        left, right = self.pair_x, mirror(self.pair_x)
        self.s1_x, self.s0_x = left, right
        above = self.latch_y + 370
        self.vwire("met1", latch_x[1], self.latch_y, above, LINE)
        self.hwire("met1", left, latch_x[1] + LINE // 2, above, LINE)
        self.via(left, above)
        below = self.out_y - VIA_PAD[1] - MET_SPACE
        self.vwire("met1", latch_x[0], below, self.latch_y, LINE)
        self.hwire("met1", latch_x[0] - LINE // 2, right, below, LINE)
        self.via(right, below)
        for x in (left, right):
            self.mcon(x, self.out_y, pad=False)
            self.via(x, self.out_y)
        self.cross_bottom = below

        # dummies, on vss: gates and all three regions
        dummy_x = self.pair_x - input_w // 2 - ENDCAP - POLY_SPACE - ENDCAP - nm(LOGIC) // 2
        pad_y = out[0] - POLY_CONTACT_TO_NDIFF - HALF
        for center, outer in ((dummy_x, -1), (mirror(dummy_x), 1)):
            self.dummy_stack("n", center, nm(LOGIC), (out[0], top), [top - 125, on_grid((node[0] + node[1]) // 2), self.out_y],
                             [input_gate, latch_gate], outer, pad_y)
            self.box("li", center - HALF, top - 125, center + HALF, self.vss_sense)
        self.amplifier_bottom = min(pad_y - 185, below - VIA_PAD[1] // 2)
        print(f"edeon_io: tail, input pair and latch nfets in two columns at x = {left / 1000:.3f} and {right / 1000:.3f} um, with dummies")

    def latch_up(self):
        """latch_up and reset pfets in one strip, mirrored about the axis, gates contacted above."""
        gates = [AXIS - 3 * PITCH // 2, AXIS - PITCH // 2, AXIS + PITCH // 2, AXIS + 3 * PITCH // 2]
        # levels from the top: sae, sense_zero_b, sense_one_b
        level_ys = [self.amplifier_bottom - 300 - LEVEL * index for index in range(3)]
        top = level_ys[-1] - EDGE_CONTACT
        width = nm(LOGIC)
        bottom = top - width
        xs, stripes = self.strip("p", bottom, width, gates, ["vdd", "sense_one_b", "vdd", "sense_zero_b", "vdd"], (390, 390))
        for x, level in zip(gates, (0, 1, 2, 0)):
            self.box("poly", x - 75, bottom - ENDCAP, x + 75, level_ys[level])
        self.box("npc", gates[0] - 185, level_ys[-1] - 185, gates[-1] + 185, level_ys[0] + 185)
        # sae on both reset gates, out to the left
        self.sae_x = 1000
        self.pad(gates[0], level_ys[0], to=self.sae_x)
        self.pad(gates[3], level_ys[0], to=gates[0])
        self.via(self.sae_x, level_ys[0])
        self.vwire("met2", self.sae_x, level_ys[0], self.sae_y, WIRE)
        self.via(self.sae_x, self.sae_y)
        # cross-coupled gates
        self.pad(gates[1], level_ys[1], to=self.s0_x)
        self.via(self.s0_x, level_ys[1])
        self.pad(gates[2], level_ys[2], to=self.s1_x)
        self.via(self.s1_x, level_ys[2])
        middle = (top + bottom) // 2
        for x, spine in ((xs[1], self.s1_x), (xs[3], self.s0_x)):
            self.mcon(x, middle)
            self.hwire("met1", min(x, spine), max(x, spine), middle, LINE)
            self.via(spine, middle)
        self.vdd_latch = bottom - DIFF_SPACE - TAP_HALF
        self.tap_rail("ntap", self.vdd_latch, "vdd")
        for x in (xs[0], xs[2], xs[4]):
            self.box("li", x - HALF, self.vdd_latch, x + HALF, stripes[x][1])
        print(f"edeon_io: latch pfets and reset pfets")

    def output(self):
        """Output latch and driver in four rows: set, clear, disarm, then arm and driver."""
        q_x, q_b_x, disarmed_x = 4195, 4595, 4995
        x = [AXIS - 1370, AXIS - 690, AXIS - 10]
        # set: q = not(q_b and (sense_one_b or disarmed))
        row = self.logic_row(self.vdd_latch, False, x, nm(LOGIC), nm(LOGIC), 4,
                             [((0, 1, 2), ["set_stack", "vss", "set_stack", "q"], (390, 390))],
                             [((0, 1, 2), ["vdd", None, "q", "vdd"], (390, 390))])
        self.rail_li(row, "p", "vdd", self.vdd_latch)
        vss = self.tap_rail("ptap", row["rail"], "vss")
        self.rail_li(row, "n", "vss", vss)
        levels = row["levels"]
        # sense_one_b from its spine, disarmed and q_b from the channel
        self.pad(x[1], levels[0], to=self.s1_x)
        self.via(self.s1_x, levels[0])
        self.vwire("met2", self.s1_x, levels[0], self.above_s1, WIRE)
        self.pad(x[0], levels[1], to=disarmed_x)
        self.via(disarmed_x, levels[1])
        self.pad(x[2], levels[2], to=q_b_x)
        self.via(q_b_x, levels[2])
        # q from both strips, out to the channel
        xp = self.exit_li(row, "p", "q", levels[3])
        xn = self.exit_li(row, "n", "q", levels[3])
        self.mcon(xp, levels[3])
        self.mcon(xn, levels[3])
        self.hwire("met1", xp, q_x, levels[3], LINE)
        self.via(q_x, levels[3])
        # set_stack joined over the vss region
        (a, _), (b, _) = row["n"]["set_stack"]
        self.mcon(a, row["n_y"])
        self.mcon(b, row["n_y"])
        self.hwire("met1", a, b, row["n_y"], LINE)
        set_levels = levels

        # clear: q_b = nand(sense_zero_b, rst_n, q)
        x2 = [AXIS - 690, AXIS - 10, AXIS + 670]
        row = self.logic_row(vss, True, x2, nm(LOGIC), nm(LOGIC), 3,
                             [((0, 1, 2), ["q_b", None, None, "vss"], (390, 390))],
                             [((0, 1, 2), ["q_b", "vdd", "q_b", "vdd"], (390, 390))])
        self.rail_li(row, "n", "vss", vss)
        vdd = self.tap_rail("ntap", row["rail"], "vdd")
        self.rail_li(row, "p", "vdd", vdd)
        levels = row["levels"]
        self.pad(x2[2], levels[0], to=self.s0_x)
        self.via(self.s0_x, levels[0])
        self.vwire("met2", self.s0_x, levels[0], self.out_y, WIRE)
        self.pad(x2[0], levels[1], to=q_x)
        self.via(q_x, levels[1])
        self.vwire("met2", q_x, levels[1], set_levels[3], WIRE)
        # Run the sense_one_b spine on down beside the clear row, as far as sense_zero_b
        # comes, so that both outputs of the amplifier carry the same wire.
        self.vwire("met2", self.s1_x, levels[0] - VIA_PAD[1] // 2, set_levels[0], WIRE)
        self.rst_n_y = levels[2]
        self.pad(x2[1], levels[2])
        self.line("rst_n", levels[2])
        # q_b across the zone and along the p strip, out to the channel
        (a, (y0, y1)), (b, _) = row["p"]["q_b"]
        nx, (n0, n1) = row["n"]["q_b"][0]
        self.box("li", a - HALF, y0, a + HALF, n1)
        self.mcon(a, row["p_y"])
        self.mcon(b, row["p_y"])
        self.hwire("met1", a, q_b_x, row["p_y"], LINE)
        self.via(q_b_x, row["p_y"])
        self.vwire("met2", q_b_x, row["p_y"], set_levels[2], WIRE)
        q_b_low = row["p_y"]

        # disarm: disarmed = not(rst_n and (armed or sae))
        x3 = [AXIS - 690, AXIS - 10, AXIS + 670]
        row = self.logic_row(vdd, False, x3, nm(LOGIC), nm(LOGIC), 4,
                             [((0, 1, 2), ["disarm_mid", "vss", "disarm_mid", "disarmed"], (390, 390))],
                             [((0, 1, 2), ["vdd", None, "disarmed", "vdd"], (390, 390))])
        self.rail_li(row, "p", "vdd", vdd)
        vss = self.tap_rail("ptap", row["rail"], "vss")
        self.rail_li(row, "n", "vss", vss)
        levels = row["levels"]
        armed_x = 1395
        self.pad(x3[0], levels[0], to=armed_x)
        self.via(armed_x, levels[0])
        self.pad(x3[1], levels[1], to=self.sae_x)
        self.via(self.sae_x, levels[1])
        self.vwire("met2", self.sae_x, levels[1], self.sae_y, WIRE)
        rst_n_x = self.s0_x
        self.pad(x3[2], levels[2], to=rst_n_x)
        self.via(rst_n_x, levels[2])
        self.via(rst_n_x, self.rst_n_y)
        self.vwire("met2", rst_n_x, levels[2], self.rst_n_y, WIRE)
        xp = self.exit_li(row, "p", "disarmed", levels[3])
        xn = self.exit_li(row, "n", "disarmed", levels[3])
        self.mcon(xp, levels[3])
        self.mcon(xn, levels[3])
        self.hwire("met1", xp, disarmed_x, levels[3], LINE)
        self.via(disarmed_x, levels[3])
        self.vwire("met2", disarmed_x, levels[3], set_levels[1], WIRE)
        (a, _), (b, _) = row["n"]["disarm_mid"]
        self.mcon(a, row["n_y"])
        self.mcon(b, row["n_y"])
        self.hwire("met1", a, b, row["n_y"], LINE)
        disarmed_low = levels[3]
        armed_high = levels[0]

        # arm and driver: armed = not(disarmed), dout = not(q_b)
        x4 = [AXIS - 690, AXIS + 670]
        row = self.logic_row(vss, True, x4, nm(LOGIC), nm(DRIVER_UP), 3,
                             [((0,), ["armed", "vss"], (390, END)), ((1,), ["vss", "dout"], (END, 390))],
                             [((0,), ["armed", "vdd"], (390, END), nm(LOGIC)), ((1,), ["vdd", "dout"], (END, 390))])
        self.rail_li(row, "n", "vss", vss)
        vdd = self.tap_rail("ntap", row["rail"], "vdd")
        self.rail_li(row, "p", "vdd", vdd)
        levels = row["levels"]
        self.pad(x4[0], levels[0], to=disarmed_x)
        self.via(disarmed_x, levels[0])
        self.vwire("met2", disarmed_x, levels[0], disarmed_low, WIRE)
        self.pad(x4[1], levels[1], to=q_b_x)
        self.via(q_b_x, levels[1])
        self.vwire("met2", q_b_x, levels[1], q_b_low, WIRE)
        for net in ("armed", "dout"):
            x, (y0, y1) = row["n"][net][0]
            self.box("li", x - HALF, row["p"][net][0][1][0], x + HALF, y1)
        x, _ = row["n"]["armed"][0]
        self.mcon(x, levels[2])
        self.hwire("met1", armed_x, x, levels[2], LINE)
        self.via(armed_x, levels[2])
        self.vwire("met2", armed_x, levels[2], armed_high, WIRE)
        self.bottom = vdd - TAP_HALF - 300
        x, _ = row["n"]["dout"][0]
        self.mcon(x, levels[2])
        self.via(x, levels[2])
        self.vwire("met2", x, self.bottom, levels[2], WIRE)
        self.label2("dout", x, self.bottom + 100)
        self.dout_x = x
        # din up the right edge, from the bottom to the write devices
        self.vwire("met2", self.din_x, self.bottom, self.gate_y, WIRE)
        self.label2("din", self.din_x, self.bottom + 100)
        print(f"edeon_io: output latch and driver in four rows")

    def supplies(self, vss_rails, vdd_rails):
        """Tie the rails of each supply together in met2 near the left edge."""
        for x, rails in ((250, vss_rails), (620, vdd_rails)):
            for y in rails:
                self.via(x, y)
            self.vwire("met2", x, min(rails), max(rails), WIRE)

    def wells_and_implants(self):
        """Implants and n wells as full-width bands over each kind of diffusion."""
        def bands(region, grow):
            result = db.Region()
            for box in region.each():
                b = box.bbox()
                result.insert(db.Box(0, b.bottom - grow, WIDTH, b.top + grow))
            return result.merged().sized(0, 190, 2).sized(0, -190, 2)

        nsdm = bands(self.diffusion["n"] + self.diffusion["ntap"], IMPLANT_OVER_DIFF)
        psdm = bands(self.diffusion["p"] + self.diffusion["ptap"], IMPLANT_OVER_DIFF)
        overlap = nsdm & psdm
        if not overlap.is_empty():
            raise SystemExit(f"edeon_io: n and p implants overlap at {overlap.bbox()}")
        well = db.Region()
        for box in (self.diffusion["p"] + self.diffusion["ntap"]).each():
            b = box.bbox()
            well.insert(db.Box(0, b.bottom - NWELL_OVER_PDIFF, WIDTH, b.top + NWELL_OVER_PDIFF))
        well = well.merged().sized(0, 640, 2).sized(0, -640, 2)
        near = well.sized(NWELL_TO_NDIFF) & (self.diffusion["n"] + self.diffusion["ptap"])
        if not near.is_empty():
            raise SystemExit(f"edeon_io: n diffusion within {NWELL_TO_NDIFF} nm of an n well at {near.bbox()}")
        for name, region in (("nsdm", nsdm), ("psdm", psdm), ("nwell", well)):
            self.top.shapes(self.layer[name]).insert(region)

    def build(self):
        # matched columns of the amplifier, from the cell edge
        self.pair_x = 345 + nm(LOGIC) + ENDCAP + POLY_SPACE + ENDCAP + nm(INPUT[0]) // 2
        self.write_pulls()
        self.write_logic()
        self.hold()
        self.isolation()
        self.amplifier()
        self.above_s1 = self.latch_y + 370
        self.latch_up()
        self.output()
        vss_rails, vdd_rails = [], []
        for shape in self.top.shapes(self.layer["tap"]).each():
            box = shape.bbox()
            y = (box.top + box.bottom) // 2
            (vdd_rails if self.is_ntap(box) else vss_rails).append(y)
        self.supplies(vss_rails, vdd_rails)
        self.wells_and_implants()
        for net, x in (("bl", BITLINE), ("blb", mirror(BITLINE))):
            self.label2(net, x, -100)
        self.label2("sense_one_b", self.s1_x, self.out_y)
        self.label2("sense_zero_b", self.s0_x, self.out_y)
        # Move the cell so that its bottom edge sits at y = 0.
        shift = db.Trans(0, -self.bottom)
        for index in self.layout.layer_indexes():
            self.top.shapes(index).transform(shift)
        self.box("boundary", 0, 0, WIDTH, -self.bottom)
        return self.top

    def is_ntap(self, box):
        return not (self.diffusion["ntap"] & db.Region(box)).is_empty()


def main():
    parser = argparse.ArgumentParser(description="Draw the edeon_io layout")
    parser.add_argument("--output", default="build/layout/edeon_io.gds")
    arguments = parser.parse_args()
    periphery = Periphery()
    top = periphery.build()
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    periphery.layout.write(str(output))
    size = top.dbbox()
    print(f"edeon_io: {periphery.devices} devices and {periphery.dummies} dummies")
    print(f"edeon_io: {size.width():.3f} x {size.height():.3f} um, written to {output}")


if __name__ == "__main__":
    main()
