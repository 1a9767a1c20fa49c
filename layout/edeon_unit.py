# Edeon unit layout

import argparse
import pathlib

import klayout.db as db

# Device sizes, W and L in um, as in cells/edeon_bitcell.spice,
# cells/edeon_replica_cell.spice, cells/edeon_precharge.spice and
# cells/edeon_replica_precharge.spice
SIZES = {
    "access": (0.42, 0.15),
    "down": (0.84, 0.15),
    "up": (0.42, 0.30),
    "charge": (0.42, 0.15),
}

ROWS = 16
REPLICA_ON_RWL = 4

# SKY130 layers, (number, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}

# Logic rules of the kit, in nm
CONTACT = 170               # licon and mcon
HALF = CONTACT // 2
VIA = 150
DIFF_SPACE = 270
POLY_SPACE = 210
POLY_TO_DIFF = 75
ENDCAP = 130
SOURCE_DRAIN = 250
CONTACT_TO_GATE = 55
DIFF_ENCLOSURE = 40
TAP_ENCLOSURE = 120         # in one direction
POLY_CONTACT_TO_PDIFF = 235
POLY_ENCLOSURE = 50
POLY_ENCLOSURE_END = 80     # in one direction
LI_SPACE = 170
LI_END = 85                 # 80 in one direction, rounded up for the li area
MET1_ENCLOSURE = 30         # of mcon
MET1_END = 60               # of mcon, in one direction
VIA_ENCLOSURE = 55          # met1 and met2 of via
VIA_END = 85                # in one direction
MET_SPACE = 140
NWELL_TO_NDIFF = 340
NWELL_OVER_PDIFF = 180
IMPLANT_OVER_DIFF = 125
NPC_OVER_CONTACT = 100
GRID = 5

# Via pads and lines
PAD_LONG = VIA + 2 * VIA_END + 10
PAD_SHORT = VIA + 2 * VIA_ENCLOSURE
LINE = PAD_SHORT // 2

# Margins beside the columns
MARGIN = 1500
MARGIN_CONTACT = 305        # wordline contact, from the column edge
RAIL_START = 100            # supply rails, from the unit edge
RWL_LINE = 1060             # rwl, from the replica column edge


def nm(um):
    return int(round(um * 1000))


def on_grid(value):
    return value + (-value) % GRID


class Geometry:
    """Coordinates of the cell and the precharge in nm, all taken from SIZES."""

    def __init__(self, sizes):
        self.access_w, self.access_l = map(nm, sizes["access"])
        self.down_w, self.down_l = map(nm, sizes["down"])
        self.up_w, self.up_l = map(nm, sizes["up"])
        self.charge_w, self.charge_l = map(nm, sizes["charge"])

        # columns of the left half, from the cell edge
        self.tap_half = HALF + DIFF_ENCLOSURE
        self.n_right = self.tap_half + DIFF_SPACE + max(self.down_w, self.access_w)
        self.n_down_left = self.n_right - self.down_w
        self.n_access_left = self.n_right - self.access_w
        self.bitline_x = self.n_right - self.access_w // 2
        self.p_left = self.n_right + NWELL_TO_NDIFF + NWELL_OVER_PDIFF
        self.p_right = self.p_left + self.up_w
        self.p_x = (self.p_left + self.p_right) // 2
        self.nwell_left = self.p_left - NWELL_OVER_PDIFF
        self.gap_x = (self.n_right + self.p_left) // 2
        self.gate_contact_left = self.p_right + POLY_CONTACT_TO_PDIFF
        self.gate_pad_right = self.gate_contact_left + CONTACT + POLY_ENCLOSURE_END
        self.center = self.gate_pad_right + POLY_SPACE // 2
        self.width = 2 * self.center

        # rows of the cell, from its bitline edge
        self.wordline_bottom = HALF + CONTACT_TO_GATE
        self.wordline_top = self.wordline_bottom + self.access_l
        self.q_contact = self.wordline_top + CONTACT_TO_GATE
        self.n_step = self.wordline_top + POLY_TO_DIFF
        # The pull-down drain must run SOURCE_DRAIN below its gate past the step.
        self.down_bottom = max(self.q_contact + CONTACT + CONTACT_TO_GATE, self.n_step + SOURCE_DRAIN)
        self.down_top = self.down_bottom + self.down_l
        self.p_bottom = self.wordline_top + POLY_TO_DIFF
        self.drain_contact = self.p_bottom + DIFF_ENCLOSURE
        self.up_bottom = self.drain_contact + CONTACT + CONTACT_TO_GATE
        self.up_top = self.up_bottom + self.up_l
        # The qb link runs in li under the gate contacts.
        self.link_top = self.q_contact + CONTACT
        gate_contact_y = max((self.up_bottom + self.up_top) // 2, self.link_top + LI_SPACE + HALF)
        self.gate_contact_y = gate_contact_y - gate_contact_y % GRID
        self.source_contact = max(self.up_top + CONTACT_TO_GATE,
                                  self.gate_contact_y + HALF + LI_SPACE,
                                  self.gate_contact_y + HALF + MET1_ENCLOSURE + MET_SPACE)
        self.p_top = self.source_contact + CONTACT + DIFF_ENCLOSURE
        self.supply_pad_top = self.source_contact + PAD_SHORT
        self.height = self.supply_pad_top + MET_SPACE + HALF + MET1_ENCLOSURE

        # precharge, from the top bitline edge
        # Clear the top wordline in poly and the top bitline pad in met1.
        pad_below_contact = (self.charge_w - VIA) // 2 - VIA_ENCLOSURE
        self.precharge_diff = on_grid(max(POLY_SPACE + ENDCAP - self.wordline_bottom,
                                          PAD_SHORT // 2 + 5 + MET_SPACE - pad_below_contact))

        # wordline contacts in the margins
        # Rows that share an edge keep their pads a poly space apart.
        self.wordline_contact_y = max((self.wordline_bottom + self.wordline_top) // 2,
                                      POLY_SPACE // 2 + POLY_ENCLOSURE + HALF)


class Unit:
    def __init__(self, sizes):
        self.g = Geometry(sizes)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.top = self.layout.create_cell("edeon_unit")
        self.contacts = 0
        self.bottom = -self.g.tap_half - 300     # bottom edge, under the row 0 bitline contacts

    def draw(self, cell, name, x0, y0, x1, y1):
        cell.shapes(self.layer[name]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer[name]).insert(db.Text(text, db.Trans(x, y)))

    def half_cell(self, cell, mirror):
        """One inverter, its access device and its taps; drawn twice, mirrored about the centre."""
        g = self.g

        def rect(name, x0, y0, x1, y1):
            if mirror:
                x0, x1 = g.width - x0, g.width - x1
            self.draw(cell, name, x0, y0, x1, y1)

        # n diffusion, access then pull-down
        rect("diff", g.n_access_left, -HALF - DIFF_ENCLOSURE, g.n_right, g.n_step)
        rect("diff", g.n_down_left, g.n_step, g.n_right, g.height + HALF + DIFF_ENCLOSURE)

        # p diffusion of the pull-up
        rect("diff", g.p_left, g.p_bottom, g.p_right, g.p_top)

        # Join both gates of the inverter beside the pull-up.
        joint = g.p_left - POLY_TO_DIFF - 150
        rect("poly", g.n_down_left - ENDCAP, g.down_bottom, g.p_left - POLY_TO_DIFF, g.down_top)
        rect("poly", joint, min(g.down_bottom, g.up_bottom), g.p_left - POLY_TO_DIFF, max(g.down_top, g.up_top))
        rect("poly", joint, g.up_bottom, g.gate_pad_right, g.up_top)

        # gate contact in the centre
        y = g.gate_contact_y
        rect("poly", g.gate_contact_left - POLY_ENCLOSURE_END, y - HALF - POLY_ENCLOSURE, g.gate_pad_right, y + HALF + POLY_ENCLOSURE)
        rect("licon", g.gate_contact_left, y - HALF, g.gate_contact_left + CONTACT, y + HALF)
        rect("li", g.gate_contact_left - LI_END, y - HALF, g.gate_contact_left + CONTACT + LI_END, y + HALF)

        # diffusion contacts
        for x, y in ((g.bitline_x, g.q_contact), (g.p_x, g.drain_contact), (g.p_x, g.source_contact),
                     (g.bitline_x, g.height - HALF)):
            rect("licon", x - HALF, y, x + HALF, y + CONTACT)

        # q node in li, pull-down drain to pull-up drain
        for y in (g.q_contact, g.drain_contact):
            rect("li", g.bitline_x - HALF - LI_END, y, g.p_x + HALF + LI_END, y + CONTACT)

        # pull-up source out to the centre
        rect("li", g.p_x - HALF - LI_END, g.source_contact, g.center, g.source_contact + CONTACT + 45)

        # substrate tap on the cell edge, tied to the pull-down source
        rect("tap", -g.tap_half, g.height - HALF - TAP_ENCLOSURE, g.tap_half, g.height + HALF + TAP_ENCLOSURE)
        rect("licon", -HALF, g.height - HALF, HALF, g.height + HALF)
        rect("li", -HALF - LI_END, g.height - HALF, g.bitline_x + HALF + LI_END, g.height + HALF)
        for x in (0, g.bitline_x):
            rect("mcon", x - HALF, g.height - HALF, x + HALF, g.height + HALF)

    def bitcell(self, name, replica):
        g = self.g
        c = g.center
        cell = self.layout.create_cell(name)
        self.half_cell(cell, False)
        self.half_cell(cell, True)

        # wordline, cut at both cell edges
        self.draw(cell, "poly", POLY_SPACE // 2, g.wordline_bottom, g.width - POLY_SPACE // 2, g.wordline_top)

        # Link q to the right gate: up the gap in li, across in met1.
        y = g.gate_contact_y
        right_contact = g.width - g.gate_contact_left - CONTACT
        self.draw(cell, "li", g.gap_x - HALF, g.q_contact, g.gap_x + HALF, y + HALF)
        for x in (g.gap_x - HALF, right_contact):
            self.draw(cell, "mcon", x, y - HALF, x + CONTACT, y + HALF)
        self.draw(cell, "met1", g.gap_x - HALF - MET1_END, y - HALF - MET1_ENCLOSURE,
                  right_contact + CONTACT + MET1_END, y + HALF + MET1_ENCLOSURE)

        # Link qb to the left gate: down and across in li, under the right gate contact.
        self.draw(cell, "li", g.gate_contact_left, g.q_contact, g.gate_contact_left + CONTACT, y + HALF)
        self.draw(cell, "li", g.gate_contact_left, g.q_contact, g.width - g.bitline_x, g.link_top)
        self.draw(cell, "npc", g.gate_contact_left - NPC_OVER_CONTACT, y - HALF - NPC_OVER_CONTACT,
                  right_contact + CONTACT + NPC_OVER_CONTACT, y + HALF + NPC_OVER_CONTACT)

        # n well tap in the centre of the rail edge, tied to the pull-up sources
        self.draw(cell, "tap", c - g.tap_half, g.height - HALF - TAP_ENCLOSURE, c + g.tap_half, g.height + HALF + TAP_ENCLOSURE)
        self.draw(cell, "licon", c - HALF, g.height - HALF, c + HALF, g.height + HALF)
        self.draw(cell, "li", c - HALF, g.source_contact, c + HALF, g.height + HALF + LI_END)

        # supply via up to the vdd line
        via = g.source_contact + VIA_ENCLOSURE
        self.draw(cell, "mcon", c - HALF, via - 10, c + HALF, via - 10 + CONTACT)
        self.draw(cell, "via", c - VIA // 2, via, c + VIA // 2, via + VIA)
        self.draw(cell, "met1", c - PAD_LONG // 2, g.source_contact, c + PAD_LONG // 2, g.supply_pad_top)

        # Tie the replica's q to the pull-down source.
        if replica:
            self.draw(cell, "li", g.bitline_x - HALF, g.q_contact, g.bitline_x + HALF, g.height)
        return cell

    def precharge(self, cell_name, sides):
        """Charge devices on the bitlines of the given sides of the centre, -1 left and 1 right.

        Each device is its own diffusion island, drain towards the centre, and
        the two islands of a data column mirror each other about it. There is
        no equaliser between them.
        """
        g = self.g
        c = g.center
        cell = self.layout.create_cell(cell_name)
        bottom = g.precharge_diff
        charge_top = bottom + g.charge_w
        inner = DIFF_SPACE // 2
        bitline_contact = inner + DIFF_ENCLOSURE
        gate_inner = bitline_contact + CONTACT + CONTACT_TO_GATE
        gate_outer = gate_inner + g.charge_l
        supply_contact = gate_outer + CONTACT_TO_GATE
        outer = supply_contact + CONTACT + DIFF_ENCLOSURE
        contact_y = bottom + (g.charge_w - CONTACT) // 2
        # supply contacts, as many as the device's width holds at a pitch of two
        # contacts, centred on it: one at 0.42 um, two at 0.84 um
        supply_count = max(1, (g.charge_w - 2 * DIFF_ENCLOSURE + CONTACT) // (2 * CONTACT))
        first_supply = bottom + (g.charge_w - (2 * supply_count - 1) * CONTACT) // 2
        supply_ys = [first_supply + 2 * CONTACT * index for index in range(supply_count)]
        bar_bottom = charge_top + ENDCAP
        bar_top = bar_bottom + 150
        pre_contact = charge_top + POLY_CONTACT_TO_PDIFF
        self.pre_met1 = (pre_contact - MET1_ENCLOSURE, pre_contact + CONTACT + MET1_ENCLOSURE)
        self.supply_met1 = (self.pre_met1[1] + MET_SPACE, self.pre_met1[1] + MET_SPACE + PAD_SHORT)
        rail_mcon = self.supply_met1[0] + VIA_ENCLOSURE - 10

        for side in sides:
            def rect(name, x0, y0, x1, y1):
                self.draw(cell, name, c + side * x0, y0, c + side * x1, y1)

            # precharge device, drain towards the centre
            rect("diff", inner, bottom, outer, charge_top)
            rect("poly", gate_inner, bottom - ENDCAP, gate_outer, bar_top)

            # bitline contact, in met1 out to the bitline
            rect("licon", bitline_contact, contact_y, bitline_contact + CONTACT, contact_y + CONTACT)
            rect("li", bitline_contact, contact_y - LI_END, bitline_contact + CONTACT, contact_y + CONTACT + LI_END)
            rect("mcon", bitline_contact, contact_y, bitline_contact + CONTACT, contact_y + CONTACT)
            pad = (contact_y + HALF - PAD_SHORT // 2, contact_y + HALF + PAD_SHORT // 2)
            bitline = c - g.bitline_x
            rect("met1", bitline_contact - MET1_END, pad[0], bitline + PAD_LONG // 2, pad[1])
            rect("via", bitline - VIA // 2, pad[0] + VIA_ENCLOSURE, bitline + VIA // 2, pad[1] - VIA_ENCLOSURE)

            # supply contacts, in li up to the rail
            for y in supply_ys:
                rect("licon", supply_contact, y, supply_contact + CONTACT, y + CONTACT)
            rect("li", supply_contact, supply_ys[0] - LI_END, supply_contact + CONTACT, rail_mcon + CONTACT)
            rect("mcon", supply_contact, rail_mcon, supply_contact + CONTACT, rail_mcon + CONTACT)

        # gate bar from each gate to the pre_b contact in the centre
        bar_left = c - gate_outer if -1 in sides else c
        bar_right = c + gate_outer if 1 in sides else c
        self.draw(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)

        # pre_b contact on the bar
        self.draw(cell, "poly", c - HALF - POLY_ENCLOSURE_END, bar_bottom, c + HALF + POLY_ENCLOSURE_END,
                  pre_contact + CONTACT + POLY_ENCLOSURE)
        self.draw(cell, "licon", c - HALF, pre_contact, c + HALF, pre_contact + CONTACT)
        self.draw(cell, "npc", c - HALF - NPC_OVER_CONTACT, pre_contact - NPC_OVER_CONTACT,
                  c + HALF + NPC_OVER_CONTACT, pre_contact + CONTACT + NPC_OVER_CONTACT)
        self.draw(cell, "li", c - HALF, pre_contact - LI_END, c + HALF, pre_contact + CONTACT + LI_END)
        self.draw(cell, "mcon", c - HALF, pre_contact, c + HALF, pre_contact + CONTACT)

        # supply via onto the rail
        via = self.supply_met1[0] + VIA_ENCLOSURE
        self.draw(cell, "via", c - VIA // 2, via, c + VIA // 2, via + VIA)
        return cell

    def bitline_contact(self, x, y):
        """A contact on a shared edge, from the diffusion up to the met2 bitline."""
        top = self.top
        self.draw(top, "licon", x - HALF, y - HALF, x + HALF, y + HALF)
        self.draw(top, "li", x - HALF, y - HALF - LI_END, x + HALF, y + HALF + LI_END)
        self.draw(top, "mcon", x - HALF, y - HALF, x + HALF, y + HALF)
        self.draw(top, "met1", x - PAD_LONG // 2, y - PAD_SHORT // 2 - 5, x + PAD_LONG // 2, y + PAD_SHORT // 2 + 5)
        self.draw(top, "via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.contacts += 1

    def build(self):
        g = self.g
        top = self.top
        width, height = g.width, g.height
        ceiling = ROWS * height
        columns = (0, width)
        data = self.bitcell("bitcell", replica=False)
        replica = self.bitcell("replica_cell", replica=True)
        # The data column's precharge charges bl and blb; the replica column's
        # charges rbl alone, on the left, and leaves rblb without a device.
        precharges = (self.precharge("precharge", (-1, 1)), self.precharge("replica_precharge", (-1,)))
        print(f"edeon_unit: cell {width / 1000:.3f} um wide, {height / 1000:.3f} um high")

        # Place the rows, every other one mirrored, so neighbours share their edges.
        for row in range(ROWS):
            if row % 2 == 0:
                placement = db.Trans(0, False, 0, row * height)
            else:
                placement = db.Trans(0, True, 0, (row + 1) * height)
            for left, cell in zip(columns, (data, replica)):
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans(left, 0) * placement))
        for left, precharge in zip(columns, precharges):
            top.insert(db.CellInstArray(precharge.cell_index(), db.Trans(left, ceiling)))
        print(f"edeon_unit: {ROWS} rows of a data and a replica cell, {REPLICA_ON_RWL} replica cells on rwl")
        print(f"edeon_unit: precharge of {g.charge_w / 1000:.2f} um devices on bl, blb and rbl, none on rblb")

        # bitline contacts on the shared edges
        bitlines = {"bl": g.bitline_x, "blb": width - g.bitline_x, "rbl": width + g.bitline_x, "rblb": 2 * width - g.bitline_x}
        for name, x in bitlines.items():
            for edge in range(0, ROWS + 1, 2):
                self.bitline_contact(x, edge * height)
        print(f"edeon_unit: {self.contacts} bitline contacts")

        # bitlines and vdd lines in met2
        # rblb has no precharge device, so its line ends at the top row's contact. bl and
        # blb run on to the bottom edge, where they meet those of edeon_io placed edge to edge.
        bitline_top = ceiling + g.precharge_diff + g.charge_w
        for name, x in bitlines.items():
            start = self.bottom if name in ("bl", "blb") else -VIA // 2 - VIA_END
            end = ceiling + VIA // 2 + VIA_END if name == "rblb" else bitline_top
            self.draw(top, "met2", x - LINE, start, x + LINE, end)
        for left in columns:
            x = left + g.center
            self.draw(top, "met2", x - LINE, g.source_contact + VIA_ENCLOSURE - VIA_END, x + LINE,
                      ceiling + self.supply_met1[1] - VIA_ENCLOSURE + VIA_END)

        # vss rails on the rail edges, joined by a met2 line in the left margin
        left_edge, right_edge = -MARGIN, 2 * width + MARGIN
        rail_left = left_edge + RAIL_START
        rail_right = 2 * width + MARGIN_CONTACT + CONTACT + MET1_END
        vss_via = rail_left + VIA_END + 50
        for edge in range(1, ROWS, 2):
            y = edge * height
            self.draw(top, "met1", rail_left, y - HALF - MET1_ENCLOSURE, rail_right, y + HALF + MET1_ENCLOSURE)
            self.draw(top, "met1", rail_left, y - PAD_SHORT // 2, vss_via + VIA + VIA_END + 50, y + PAD_SHORT // 2)
            self.draw(top, "via", vss_via, y - VIA // 2, vss_via + VIA, y + VIA // 2)
        vss_x = vss_via + VIA // 2
        self.draw(top, "met2", vss_x - LINE, height - LINE - 30, vss_x + LINE, (ROWS - 1) * height + LINE + 30)
        self.label("met2_label", "vss", vss_x, 2 * height)

        # wordline contacts in the margins, data rows left and replica rows right
        contact_y = g.wordline_contact_y
        left_contact = -MARGIN_CONTACT - CONTACT
        right_contact = 2 * width + MARGIN_CONTACT
        rwl_x = 2 * width + RWL_LINE
        pad = (contact_y - PAD_SHORT // 2, contact_y + PAD_SHORT // 2)
        for row in range(ROWS):
            flip = row % 2 == 1
            base = (row + 1) * height if flip else row * height

            def y(value):
                return base - value if flip else base + value

            for contact, cut, end in ((left_contact, POLY_SPACE // 2, left_contact - POLY_ENCLOSURE_END),
                                      (right_contact, 2 * width - POLY_SPACE // 2, right_contact + CONTACT + POLY_ENCLOSURE_END)):
                self.draw(top, "poly", end, y(g.wordline_bottom), cut, y(g.wordline_top))
                self.draw(top, "poly", contact - POLY_ENCLOSURE_END, y(contact_y - HALF - POLY_ENCLOSURE),
                          contact + CONTACT + POLY_ENCLOSURE_END, y(contact_y + HALF + POLY_ENCLOSURE))
                self.draw(top, "licon", contact, y(contact_y - HALF), contact + CONTACT, y(contact_y + HALF))
                self.draw(top, "li", contact - LI_END, y(contact_y - HALF), contact + CONTACT + LI_END, y(contact_y + HALF))
                self.draw(top, "mcon", contact, y(contact_y - HALF), contact + CONTACT, y(contact_y + HALF))

            # data wordline out to the left edge
            self.draw(top, "met1", left_edge, y(pad[0]), left_contact + CONTACT + MET1_END, y(pad[1]))
            self.label("met1_label", f"wl{row}", left_edge + 100, y(contact_y))

            # replica wordline, on rwl or tied to its rail
            if row < REPLICA_ON_RWL:
                self.draw(top, "met1", right_contact - MET1_END, y(pad[0]), rwl_x + VIA // 2 + VIA_END, y(pad[1]))
                self.draw(top, "via", rwl_x - VIA // 2, y(contact_y - VIA // 2), rwl_x + VIA // 2, y(contact_y + VIA // 2))
            else:
                rail = row * height if flip else (row + 1) * height
                self.draw(top, "met1", right_contact - MET1_END, y(pad[0]), right_contact + CONTACT + MET1_END, rail)
        last = REPLICA_ON_RWL - 1
        first_y, last_y = contact_y, (last + 1) * height - contact_y if last % 2 else last * height + contact_y
        self.draw(top, "met2", rwl_x - LINE, first_y - VIA // 2 - VIA_END, rwl_x + LINE, last_y + VIA // 2 + VIA_END)
        self.label("met2_label", "rwl", rwl_x, (first_y + last_y) // 2)
        for x in (left_contact - NPC_OVER_CONTACT, right_contact - NPC_OVER_CONTACT):
            self.draw(top, "npc", x, -200, x + CONTACT + 2 * NPC_OVER_CONTACT, ceiling + 200)
        print(f"edeon_unit: wordline contacts in both margins, rwl on rows 0 to {last}")

        # pre_b and the vdd rail across both precharge blocks
        pre = self.pre_met1
        self.draw(top, "met1", g.center - HALF - MET1_END, ceiling + pre[0], width + g.center + HALF + MET1_END, ceiling + pre[1])
        self.label("met1_label", "pre_b", width, ceiling + (pre[0] + pre[1]) // 2)
        rail = self.supply_met1
        self.draw(top, "met1", rail_left, ceiling + rail[0], rail_right, ceiling + rail[1])
        self.label("met1_label", "vdd", width, ceiling + (rail[0] + rail[1]) // 2)

        # bitline labels
        for name in ("bl", "blb", "rbl"):
            self.label("met2_label", name, bitlines[name], height)

        self.wells_and_implants()
        self.draw(top, "boundary", left_edge, self.bottom, right_edge, ceiling + self.supply_met1[1] + 200)
        return top

    def wells_and_implants(self):
        g = self.g
        top = self.top
        width, height = g.width, g.height
        ceiling = ROWS * height
        bottom = -HALF - DIFF_ENCLOSURE - IMPLANT_OVER_DIFF
        precharge_top = ceiling + g.precharge_diff + g.charge_w
        implant_split = (g.n_right + g.p_left) // 2
        centre_left = g.p_right + IMPLANT_OVER_DIFF

        # implant islands around the taps
        grow = IMPLANT_OVER_DIFF + g.tap_half
        tall = IMPLANT_OVER_DIFF + HALF + TAP_ENCLOSURE
        substrate_taps, well_taps = db.Region(), db.Region()
        for edge in range(1, ROWS, 2):
            y = edge * height
            for x in (0, width, 2 * width):
                substrate_taps.insert(db.Box(x - grow, y - tall, x + grow, y + tall))
            for left in (0, width):
                well_taps.insert(db.Box(left + g.center - grow, y - tall, left + g.center + grow, y + tall))

        # n implant over the n columns, p implant over the pull-ups and the precharge
        # Keep the p implant off the centre, where the gate contacts lie.
        n_columns, p_columns, centres = db.Region(), db.Region(), db.Region()
        for left in (0, width):
            n_columns.insert(db.Box(left + grow, bottom, left + implant_split, ceiling - bottom))
            n_columns.insert(db.Box(left + width - implant_split, bottom, left + width - grow, ceiling - bottom))
            p_columns.insert(db.Box(left + implant_split, bottom, left + width - implant_split, precharge_top + IMPLANT_OVER_DIFF))
            centres.insert(db.Box(left + centre_left, bottom, left + width - centre_left,
                                  ceiling + g.precharge_diff - IMPLANT_OVER_DIFF))
            self.draw(top, "nwell", left + g.nwell_left, bottom, left + width - g.nwell_left,
                      precharge_top + NWELL_OVER_PDIFF + 20)
        nsdm = (n_columns - substrate_taps) + well_taps
        psdm = (p_columns - well_taps - centres) + substrate_taps
        top.shapes(self.layer["nsdm"]).insert(nsdm.merged())
        top.shapes(self.layer["psdm"]).insert(psdm.merged())


def main():
    parser = argparse.ArgumentParser(description="Draw the edeon_unit layout")
    parser.add_argument("--output", default="build/layout/edeon_unit.gds")
    arguments = parser.parse_args()
    unit = Unit(SIZES)
    top = unit.build()
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    unit.layout.write(str(output))
    size = top.dbbox()
    print(f"edeon_unit: {size.width():.3f} x {size.height():.3f} um, written to {output}")


if __name__ == "__main__":
    main()
