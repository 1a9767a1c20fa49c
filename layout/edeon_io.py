# Edeon column periphery layout

import argparse
import pathlib

import klayout.db as db

from edeon_unit import (CONTACT, HALF, VIA, DIFF_SPACE, POLY_SPACE, LI_SPACE, ENDCAP, CONTACT_TO_GATE, DIFF_ENCLOSURE,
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
DRIVER = (2.0, 0.84)        # driver_up, driver_down
STACK = 0.84                # sense-gated devices, the set pull-up and the clear stack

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

# Vertical tracks in met2, from the left edge; the static write nets keep to the edges.
DIN_B_X = 200
WE_EN_X = 600
VSS_LOW_X = 1000            # vss below the amplifier's rail
VSS_HIGH_X = 1425           # vss from the write rail to the amplifier's rail
VDD_HIGH_X = WIDTH - VSS_HIGH_X
VDD_LOW_X = 4570            # clear of dout at 4.18 um
ENABLE_B_X = WIDTH - WE_EN_X
DIN_X = WIDTH - DIN_B_X
SAE_X = 400                 # sae down the left edge in met1, clear of the input pair

# Matching
# The amplifier's matched pairs stand as mirror images about the axis, with their
# gates across the width so that the current runs down in both halves: the
# isolation pfets, the input pair and the latch nfets. Each row of them has a dummy
# at both ends, its gates on the row's rail and both its sides tied to it. bl and
# blb come down in met2 under the unit's bitlines and turn in to the isolation
# sources by mirrored met1 straps. The sense outputs' spines, their gates in the set
# and clear rows, and the sae spines beside the amplifier are mirrored too; sae runs
# on the level between the two outputs' levels in the latch pfet row. The
# cross-coupling of the latch and the vss poly line beside the sense_one_b gates of
# the set row are the only parts that are not mirrored.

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
        self.wells = []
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

    def strip(self, kind, y0, width, gates, regions, ends=(END, END), widths=None, high=False):
        """Horizontal diffusion under vertical gates at the given x; contacted regions are named.

        widths gives each gate a width of its own, up to width, with the strip's edge at
        y0 (or at y0 + width with high true) shared; the strip steps down a diffusion
        enclosure beyond the contacts of the region between two widths.
        Returns the x of each region's contacts and the li stripe's ends in y.
        """
        widths = widths or [width] * len(gates)
        left = gates[0] - 75 - ends[0]
        right = gates[-1] + 75 + ends[1]
        xs = [left + DIFF_ENCLOSURE + HALF]
        xs += [(a + b) // 2 for a, b in zip(gates, gates[1:])]
        xs += [right - DIFF_ENCLOSURE - HALF]

        def span(w):
            return (y0 + width - w, y0 + width) if high else (y0, y0 + w)

        # Cut the strip into one piece a gate, each ending where the width steps.
        starts = [left]
        for index, (a, b) in enumerate(zip(widths, widths[1:])):
            x = xs[index + 1]
            starts.append(x + HALF + DIFF_ENCLOSURE if a > b else x - HALF - DIFF_ENCLOSURE if a < b else x)
        starts.append(right)
        for index, w in enumerate(widths):
            self.diff(kind, starts[index], span(w)[0], starts[index + 1], span(w)[1])
        stripes = {}
        for index, (x, net) in enumerate(zip(xs, regions)):
            if net:
                w = max(widths[max(index - 1, 0)], widths[min(index, len(widths) - 1)])
                stripes[x] = self.column_contacts(x, *span(w))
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
        """pull_bl and pull_blb folded about their bitline contacts, pull_enable between them."""
        self.gate_y = -400
        top = self.gate_y - HALF - POLY_CONTACT_TO_PDIFF - 40
        width = nm(PULL[0]) // 2
        bottom = top - width
        self.bar_y = bottom - 300
        inner = []
        # Fold each bitline device into two 2 um fingers about its bitline contact.
        for bitline in (BITLINE, mirror(BITLINE)):
            gates = [bitline - FOLD_PITCH // 2, bitline + FOLD_PITCH // 2]
            xs, stripes = self.strip("n", bottom, width, gates, ["pull", "bl", "pull"])
            for x in gates:
                self.box("poly", x - 75, bottom - ENDCAP, x + 75, top + ENDCAP)
            self.box("poly", gates[0] - 75, top + ENDCAP, gates[1] + 75, self.gate_y + HALF + POLY_ENCLOSURE_END)
            self.gate_contact(bitline, self.gate_y)
            self.mcon(bitline, self.gate_y)
            # bitline contact up to the met2 bitline
            middle = (top + bottom) // 2
            self.mcon(bitline, middle, pad=False)
            self.via(bitline, middle)
            # Join the two pull regions in li under the strip.
            for x in (xs[0], xs[2]):
                self.box("li", x - HALF, self.bar_y - HALF, x + HALF, bottom + 60)
            self.box("li", xs[0] - HALF, self.bar_y - HALF, xs[2] + HALF, self.bar_y + HALF)
            inner.append(xs[2] if bitline < AXIS else xs[0])
        # pull_enable, four 1.5 um fingers across the axis, the current running down
        enable_width = nm(PULL[1]) // 4
        x0, x1 = AXIS - enable_width // 2, AXIS + enable_width // 2
        gate_ys = [top - END - 75 - FOLD_PITCH * index for index in range(4)]
        enable_bottom = gate_ys[-1] - 75 - END
        self.diff("n", x0, enable_bottom, x1, top)
        region_ys = [top - DIFF_ENCLOSURE - HALF] + [y - FOLD_PITCH // 2 for y in gate_ys[:3]] + [enable_bottom + DIFF_ENCLOSURE + HALF]
        for y in region_ys:
            self.row_contacts(x0, x1, y)
        self.devices += 4
        # Join the we_en fingers at the right end and contact them under the strip.
        joint = (x1 + ENDCAP, x1 + ENDCAP + 150)
        for y in gate_ys:
            self.box("poly", x0 - ENDCAP, y - 75, joint[1], y + 75)
        contact_x, contact_y = joint[1] - 95, enable_bottom - EDGE_CONTACT
        self.box("poly", joint[0], contact_y, joint[1], gate_ys[0] + 75)
        self.gate_contact(contact_x, contact_y)
        self.mcon(contact_x, contact_y, pad=False)
        self.we_en_y = contact_y
        self.line("we_en", contact_y)
        # pull regions out to the inner pull contacts of the bitline devices in met1
        for y in region_ys[1::2]:
            self.mcon(AXIS, y)
            for x in inner:
                self.mcon(x, y)
            self.hwire("met1", inner[0], inner[1], y, LINE)
        # vss regions down the axis in met2 to the vss rail
        self.vss_write = contact_y - HALF - POLY_CONTACT_TO_PDIFF - 20 - TAP_HALF
        self.tap_rail("ptap", self.vss_write, "vss", label=True)
        for y in region_ys[0::2]:
            self.mcon(AXIS, y, pad=False)
            self.via(AXIS, y)
        self.via(AXIS, self.vss_write)
        self.vwire("met2", AXIS, self.vss_write, region_ys[0], WIRE)
        # din_b from the left track to the left gates, din from the right track to the right ones
        for bitline, track in ((BITLINE, DIN_B_X), (mirror(BITLINE), DIN_X)):
            self.hwire("met1", min(bitline, track), max(bitline, track), self.gate_y, LINE)
            self.via(track, self.gate_y)
        print(f"edeon_io: write pull-downs, 2 x 2 um on each bitline and 4 x 1.5 um on we_en between them")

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
            for indices, regions, ends, *widths in strips:
                # Narrower devices keep to the side of the gate pads.
                xs, stripes = self.strip(kind, y0, y1 - y0, [gates[i] for i in indices], regions, ends,
                                         widths[0] if widths else None, high=(kind == "p") == down)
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

    def shared_y(self, row, kind, net):
        """Middle of the span that all li stripes of a net share in a row."""
        stripes = [stripe for x, stripe in row[kind][net]]
        low, high = max(s[0] for s in stripes), min(s[1] for s in stripes)
        return on_grid((low + high) // 2)

    def rail_li(self, row, kind, net, rail_y):
        """Regions of a supply net down or up to their tap in li."""
        for x, (y0, y1) in row[kind].get(net, []):
            self.box("li", x - HALF, min(y0, rail_y - HALF), x + HALF, max(y1, rail_y + HALF))

    def exit_li(self, row, kind, net, y, index=0):
        """li of a region out to a level at y; returns the region's x."""
        x, (y0, y1) = row[kind][net][index]
        self.box("li", x - HALF, min(y0, y - HALF - LI_END), x + HALF, max(y1, y + HALF + LI_END))
        return x

    def hold(self):
        """hold_bl and hold_blb on the axis, a 0.75 um finger of hold_enable on each side."""
        hold_top = self.vss_write - TAP_HALF - NWELL_TO_NDIFF - NWELL_OVER_PDIFF
        hold_bottom = hold_top - nm(HOLD[0])
        gates = [AXIS - FOLD_PITCH // 2, AXIS + FOLD_PITCH // 2]
        hxs, hstripes = self.strip("p", hold_bottom, nm(HOLD[0]), gates, ["bl", "hold", "blb"])
        # enable fingers, level with the bottom of the hold strip
        enable_width = nm(HOLD[1]) // 2
        enable_top = hold_bottom + enable_width
        enable_gates = [1360, mirror(1360)]
        hold_xs, vdd_xs = [], []
        for x, regions in ((enable_gates[0], ["vdd", "hold"]), (enable_gates[1], ["hold", "vdd"])):
            xs, stripes = self.strip("p", hold_bottom, enable_width, [x], regions)
            hold_xs.append(xs[1] if x < AXIS else xs[0])
            vdd_xs.append(xs[0] if x < AXIS else xs[1])
            self.box("poly", x - 75, hold_bottom - ENDCAP, x + 75, enable_top + ENDCAP)
        # enable_b contacted above the fingers, from its track on the right
        contact_y = enable_top + EDGE_CONTACT
        for x in enable_gates:
            self.box("poly", x - 75, enable_top, x + 75, contact_y)
            self.pad(x, contact_y)
            self.box("npc", x - 185, contact_y - 185, x + 185, contact_y + 185)
        self.hwire("met1", enable_gates[0], ENABLE_B_X, contact_y, LINE)
        self.via(ENABLE_B_X, contact_y)
        self.enable_b_y = contact_y
        # hold joined in met1 low across the strips, bitlines out in met1 high
        low, high = hold_bottom + 250, hold_top - 350
        for x in hold_xs + [AXIS]:
            self.mcon(x, low)
        self.hwire("met1", hold_xs[0], hold_xs[1], low, LINE)
        for x, bitline in ((hxs[0], BITLINE), (hxs[2], mirror(BITLINE))):
            self.mcon(x, high)
            self.hwire("met1", min(x, bitline), max(x, bitline), high, LINE)
            self.via(bitline, high)
        self.hold_vdd_xs = vdd_xs
        self.hold_top = hold_top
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
        print(f"edeon_io: hold devices, enable as 2 x 0.75 um beside them")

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
            # Run the bitline to the top edge, where edeon_unit's meets it.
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
        self.tap_rail("ntap", self.vdd_isolate, "vdd", label=True)
        # One well from the hold devices to this rail
        self.wells.append((self.vdd_isolate, self.hold_top))
        # hold_enable sources down to this rail in li, outside the isolation pair
        for x in self.hold_vdd_xs:
            self.box("li", x - HALF, self.vdd_isolate, x + HALF, self.hold_bottom + EDGE_CONTACT + LEVEL + 100)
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
        # levels from the top: sense_zero_b, sae, sense_one_b
        # sae runs between the two outputs' wires, the same distance from each.
        level_ys = [self.amplifier_bottom - 300 - LEVEL * index for index in range(3)]
        top = level_ys[-1] - EDGE_CONTACT
        width = nm(LOGIC)
        bottom = top - width
        xs, stripes = self.strip("p", bottom, width, gates, ["vdd", "sense_one_b", "vdd", "sense_zero_b", "vdd"], (390, 390))
        for x, level in zip(gates, (1, 0, 2, 1)):
            self.box("poly", x - 75, bottom - ENDCAP, x + 75, level_ys[level])
        self.box("npc", gates[0] - 185, level_ys[-1] - 185, gates[-1] + 185, level_ys[0] + 185)
        # sae on both reset gates, out to the left
        self.pad(gates[0], level_ys[1], to=SAE_X)
        self.pad(gates[3], level_ys[1], to=mirror(SAE_X))
        self.hwire("met1", gates[0], gates[3], level_ys[1], LINE)
        # Mirror the spine on the right, so that sae passes both inputs alike.
        for x in (SAE_X, mirror(SAE_X)):
            self.vwire("met1", x, level_ys[1], self.sae_y, LINE)
        # sae on down the axis to the arming latch
        self.via(AXIS, level_ys[1])
        self.sae_low = level_ys[1]
        # cross-coupled gates
        self.pad(gates[1], level_ys[0], to=self.s0_x)
        self.via(self.s0_x, level_ys[0])
        # Fill the notch up to the via of the latch crossing, and widen the other spine alike.
        self.box("met1", self.s0_x - VIA_PAD[0] // 2, level_ys[0], self.s0_x + VIA_PAD[0] // 2, self.cross_bottom)
        for x in (self.s0_x, self.s1_x):
            self.box("met2", x - VIA_PAD[0] // 2, level_ys[0], x + VIA_PAD[0] // 2, self.cross_bottom)
        self.pad(gates[2], level_ys[2], to=self.s1_x)
        # Run sense_one_b 80 nm past its pad under the sae wire, so that it takes as much
        # of sae as sense_zero_b, whose gate crosses that wire; found by extraction.
        self.hwire("met1", gates[2], gates[2] + MET1_PAD[0] // 2 + 80, level_ys[2], LINE)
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
        """Output latch and driver in two rows: set and clear, then arming latch and driver."""
        # set (s1, disarmed, q_b) and clear (q, rst_n, s0): the sense gates at the outer ends
        # disarmed falls with sae on the first read after reset, while the amplifier decides,
        # and its gate in the set row has the sense_one_b gate beside it, where the clear row
        # has the static rst_n. The sense_one_b devices stand in strips of their own, and a
        # vss poly line between the two strips shields their gates from each other.
        x = [AXIS - 2230, AXIS - 1250, AXIS - 600, AXIS + 600, AXIS + 1250, AXIS + 2230]
        wide, narrow = nm(STACK), nm(LOGIC)
        row = self.logic_row(self.vdd_latch, False, x, wide, wide, 4,
                             [((0,), ["stack", "vss"], (END, END)),
                              ((1, 2), ["vss", "stack", "q"], (END, 390), [narrow, narrow]),
                              ((3, 4, 5), ["q_b", None, None, "vss"], (390, END))],
                             [((0,), ["q", "mid"], (END, END)),
                              ((1, 2), ["mid", "vdd", "q"], (END, 390), [wide, narrow]),
                              ((3, 4, 5), ["q_b", "vdd", "q_b", "vdd"], (390, END), [narrow, wide, wide])])
        (a, _), (c, _) = row["p"]["mid"]
        self.box("li", a - HALF, row["p_y"] - HALF, c + HALF, row["p_y"] + HALF)
        self.rail_li(row, "p", "vdd", self.vdd_latch)
        self.vss_output = self.tap_rail("ptap", row["rail"], "vss")
        self.rail_li(row, "n", "vss", self.vss_output)
        levels = row["levels"]
        # vss poly line between the sense_one_b and disarmed strips, contacted on level 1
        left_end = x[0] + 75 + END
        right_end = x[1] - 75 - END
        shield_x = on_grid((left_end + right_end) // 2)
        low, high = min(row["n_box"][0], row["p_box"][0]), max(row["n_box"][1], row["p_box"][1])
        self.box("poly", shield_x - 75, low - ENDCAP, shield_x + 75, high + ENDCAP)
        self.pad(shield_x, levels[1])
        self.via(VSS_LOW_X, levels[1])
        # Shield the sense output wires on level 0 from the disarmed pad on level 3 by
        # supply stubs on level 1, mirrored: vss under sense_one_b, vdd under sense_zero_b,
        # which stops a met1 space short of the q pad.
        stub = (shield_x - MET1_PAD[0] // 2, mirror(x[3] + MET1_PAD[0] // 2 + MET_SPACE))
        self.hwire("met1", stub[0], stub[1], levels[1], LINE)
        self.hwire("met1", mirror(stub[1]), mirror(stub[0]), levels[1], LINE)
        self.via(VDD_LOW_X, levels[1])
        # Cover the disarmed and rst_n gates under the level 0 wires with supply li, mirrored.
        cover = (shield_x - HALF, x[1] + 75 + LI_END)
        self.box("li", cover[0], levels[0] - LINE // 2, cover[1], levels[0] + LINE // 2)
        self.box("li", cover[0], levels[1], cover[0] + CONTACT, levels[0])
        self.mcon(mirror(shield_x), levels[1], pad=False)
        self.box("li", mirror(cover[1]), levels[0] - LINE // 2, mirror(cover[0]), levels[0] + LINE // 2)
        self.box("li", mirror(cover[0]) - CONTACT, levels[1] - HALF - LI_END, mirror(cover[0]), levels[0])
        self.dummies += 1
        # sense outputs from their spines, mirrored
        for gate, spine in ((x[0], self.s1_x), (x[5], self.s0_x)):
            self.pad(gate, levels[0], to=spine)
            self.via(spine, levels[0])
            self.vwire("met2", spine, levels[0], self.above_s1, WIRE)
        # Join q over the set strip and q_b over the clear strip; their inner regions cross the row in li.
        for net, kind in (("q", "p"), ("q_b", "p"), ("stack", "n")):
            (a, _), (b, _) = row[kind][net]
            y = self.shared_y(row, kind, net)
            self.mcon(a, y)
            self.mcon(b, y)
            self.hwire("met1", a, b, y, LINE)
        q_x = row["n"]["q"][0][0]
        q_b_x = row["n"]["q_b"][0][0]
        for net, px in (("q", q_x), ("q_b", q_b_x)):
            (_, (n0, n1)) = row["n"][net][0]
            p0 = [s for xx, s in row["p"][net] if xx == px][0][0]
            self.box("li", px - HALF, n0, px + HALF, p0)
        # q to the clear gates, q_b to the set gates and on down to the driver
        self.mcon(q_x, levels[1])
        self.pad(x[3], levels[1], to=q_x)
        # q_b and disarmed share the last level, below the static rst_n line.
        self.q_b_drop = AXIS + 635
        self.mcon(q_b_x, levels[3])
        self.pad(x[2], levels[3], to=self.q_b_drop)
        self.via(self.q_b_drop, levels[3])
        # disarmed up from the arming latch, on a track a via pad left of its gate, away from the spine
        self.disarmed_x = VSS_LOW_X + WIRE // 2 + MET_SPACE + VIA_PAD[0] // 2 + 5
        self.pad(x[1], levels[3], to=self.disarmed_x)
        self.via(self.disarmed_x, levels[3])
        # rst_n line between the stubs and the disarmed pad, and down to the arming latch
        self.rst_n_y = levels[2]
        self.line("rst_n", levels[2])
        self.pad(x[4], levels[2])
        self.rst_n_x = AXIS - 680
        self.via(self.rst_n_x, levels[2])
        set_levels = levels

        # arming latch and driver: armed = not(disarmed), disarmed = not(rst_n and (armed or sae)), dout = not(q_b)
        b = [AXIS - 1880, AXIS - 680, AXIS, AXIS + 680, AXIS + 1755]
        row = self.logic_row(self.vss_output, True, b, nm(DRIVER[1]), nm(DRIVER[0]), 3,
                             [((0,), ["vss", "armed"], (END, 390), [narrow]),
                              ((1, 2, 3), ["disarmed", "mid", "vss", "mid"], (390, END), [narrow] * 3),
                              ((4,), ["dout", "vss"], (390, END))],
                             [((0,), ["vdd", "armed"], (END, 390), [narrow]),
                              ((1, 2, 3), ["vdd", "disarmed", None, "vdd"], (390, END), [narrow] * 3),
                              ((4,), ["dout", "vdd"], (390, END))])
        self.rail_li(row, "n", "vss", self.vss_output)
        self.vdd_output = self.tap_rail("ntap", row["rail"], "vdd")
        self.rail_li(row, "p", "vdd", self.vdd_output)
        levels = row["levels"]
        # armed and dout cross the row in li
        for net in ("armed", "dout"):
            nx, (n0, n1) = row["n"][net][0]
            px, (p0, p1) = row["p"][net][0]
            self.box("li", nx - HALF, p1, nx + HALF, n0)
        # disarmed from both strips to the arm gate and up to the set row
        xn = self.exit_li(row, "n", "disarmed", levels[0])
        xp = self.exit_li(row, "p", "disarmed", levels[0])
        self.mcon(xn, levels[0])
        self.mcon(xp, levels[0])
        self.pad(b[0], levels[0], to=xp)
        self.via(self.disarmed_x, levels[0])
        self.vwire("met2", self.disarmed_x, levels[0], set_levels[3], WIRE)
        # mid joined over the vss region
        (a, _), (c, _) = row["n"]["mid"]
        y = self.shared_y(row, "n", "mid")
        self.mcon(a, y)
        self.mcon(c, y)
        self.hwire("met1", a, c, y, LINE)
        # armed to its gate
        armed_x = row["n"]["armed"][0][0]
        self.mcon(armed_x, levels[1])
        self.pad(b[3], levels[1], to=armed_x)
        # rst_n, sae and q_b down from above
        for gate, drop, top in ((b[1], self.rst_n_x, self.rst_n_y), (b[2], AXIS, self.sae_low), (b[4], self.q_b_drop, set_levels[3])):
            self.pad(gate, levels[2], to=drop)
            self.via(drop, levels[2])
            self.vwire("met2", drop, levels[2], top, WIRE)
        # dout down to the bottom edge
        self.dout_x = row["n"]["dout"][0][0]
        self.mcon(self.dout_x, levels[0])
        self.via(self.dout_x, levels[0])
        self.dout_top = levels[0]
        print(f"edeon_io: output latch and driver in two rows")

    def write_logic(self):
        """Enable and data inverters at the bottom, beside the din pin."""
        gates = [AXIS - PITCH // 2, AXIS + PITCH // 2]          # we_en, din
        row = self.logic_row(self.vdd_output, False, gates, nm(LOGIC), nm(WIDE_UP), 3,
                             [((0, 1), ["enable_b", "vss", "din_b"], (390, 390))],
                             [((0, 1), ["enable_b", "vdd", "din_b"], (390, 390))])
        levels = row["levels"]
        self.rail_li(row, "p", "vdd", self.vdd_output)
        self.vss_bottom = self.tap_rail("ptap", row["rail"], "vss")
        self.rail_li(row, "n", "vss", self.vss_bottom)
        # outputs across the row in li
        for net in ("enable_b", "din_b"):
            x, (n0, n1) = row["n"][net][0]
            self.box("li", x - HALF, n1, x + HALF, row["p"][net][0][1][0])
        self.bottom = self.vss_bottom - TAP_HALF - 300
        # inputs from their tracks, outputs out to theirs
        self.pad(gates[0], levels[0], to=WE_EN_X)
        self.via(WE_EN_X, levels[0])
        self.vwire("met2", WE_EN_X, levels[0], self.we_en_y, WIRE)
        self.via(WE_EN_X, self.we_en_y)
        self.pad(gates[1], levels[0], to=DIN_X)
        self.via(DIN_X, levels[0])
        self.vwire("met2", DIN_X, self.bottom, self.gate_y, WIRE)
        self.label2("din", DIN_X, self.bottom + 100)
        for net, track, level, top in (("enable_b", ENABLE_B_X, levels[1], self.enable_b_y), ("din_b", DIN_B_X, levels[2], self.gate_y)):
            x = row["n"][net][0][0]
            self.mcon(x, level)
            self.hwire("met1", min(x, track), max(x, track), level, LINE)
            self.via(track, level)
            self.vwire("met2", track, level, top, WIRE)
        self.vwire("met2", self.dout_x, self.bottom, self.dout_top, WIRE)
        self.label2("dout", self.dout_x, self.bottom + 100)
        print(f"edeon_io: enable and data inverters")

    def supplies(self):
        """Tie the rails of each supply together in met2."""
        for x, rails, span in ((VSS_HIGH_X, [self.vss_write, self.vss_sense], None),
                               (VSS_LOW_X, [self.vss_sense, self.vss_output, self.vss_bottom], None),
                               (VDD_HIGH_X, [self.vdd_isolate], (self.vss_write, self.vss_sense)),
                               (VDD_LOW_X, [self.vdd_isolate, self.vdd_latch, self.vdd_output], None)):
            for y in rails:
                self.via(x, y)
            low, high = span if span else (min(rails), max(rails))
            self.vwire("met2", x, min(low, high), max(low, high), WIRE)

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
        for y0, y1 in self.wells:
            well.insert(db.Box(0, y0, WIDTH, y1))
        well = well.merged().sized(0, 640, 2).sized(0, -640, 2)
        near = well.sized(NWELL_TO_NDIFF) & (self.diffusion["n"] + self.diffusion["ptap"])
        if not near.is_empty():
            raise SystemExit(f"edeon_io: n diffusion within {NWELL_TO_NDIFF} nm of an n well at {near.bbox()}")
        for name, region in (("nsdm", nsdm), ("psdm", psdm), ("nwell", well)):
            self.top.shapes(self.layer[name]).insert(region)

    def check_top_edge(self):
        """Keep every layer but the bitlines' met2 half its spacing inside the top edge.

        The slice stands under edeon_unit boundary to boundary, with the unit's column
        origin over x = 0, so its top edge is the unit's bottom edge; bl and blb cross it
        in met2, and the unit keeps its own shapes half a spacing inside it.
        """
        spacing = {"diff": DIFF_SPACE, "tap": DIFF_SPACE, "poly": POLY_SPACE, "li": LI_SPACE,
                   "met1": MET_SPACE, "met2": MET_SPACE, "nsdm": 380, "psdm": 380, "npc": 270}
        bitlines = db.Region()
        for x in (BITLINE, mirror(BITLINE)):
            bitlines.insert(db.Box(x - WIRE // 2, -VIA_PAD[1], x + WIRE // 2, 0))
        for name, space in spacing.items():
            region = db.Region(self.top.shapes(self.layer[name]))
            if name == "met2":
                region -= bitlines
            if not region.is_empty() and region.bbox().top > -space // 2:
                raise SystemExit(f"edeon_io: {name} within half its spacing of the top edge at {region.bbox()}")
        print(f"edeon_io: top edge clear but for bl and blb in met2")

    def build(self):
        # matched columns of the amplifier, from the cell edge
        self.pair_x = 345 + nm(LOGIC) + ENDCAP + POLY_SPACE + ENDCAP + nm(INPUT[0]) // 2
        self.write_pulls()
        self.hold()
        self.isolation()
        self.amplifier()
        self.above_s1 = self.latch_y + 370
        self.latch_up()
        self.output()
        self.write_logic()
        self.supplies()
        self.wells_and_implants()
        for net, x in (("bl", BITLINE), ("blb", mirror(BITLINE))):
            self.label2(net, x, -100)
        self.label2("sense_one_b", self.s1_x, self.out_y)
        self.label2("sense_zero_b", self.s0_x, self.out_y)
        self.check_top_edge()
        # Move the cell so that its bottom edge sits at y = 0.
        shift = db.Trans(0, -self.bottom)
        for index in self.layout.layer_indexes():
            self.top.shapes(index).transform(shift)
        self.box("boundary", 0, 0, WIDTH, -self.bottom)
        return self.top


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
