#!/usr/bin/env python3
# Zebrel arbiter layout

import argparse
import re
import sys

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20)}
TEXTS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# Rules, in nm
GATE_NODE = 340          # contacted or series node between two gates
END_NODE = 310           # contact region at a strip end
BREAK = 270              # diffusion spacing
ENDCAP = 130
NOTCH = 260              # a wider gate's diffusion reaches this far into a narrower neighbour's node
CONTACT = 170
CONTACT_PITCH = 340
TRACK = 460              # channel track pitch
HALF_TRACK = 130         # half width of a met1 or met2 pad
VIA_REACH = 160          # pad beyond the centre of its via or mcon
RAIL = 240
TAP = 205
IMPLANT = 330
DIFF_TO_TAP = 475
PAD_CLEAR = 365          # diffusion edge to the centre of a poly contact
STACK = 210              # stack level from the strip's rail-side edge


def um(value):
    return int(round(value * 1000))


class Canvas:
    """Shapes by layer, each with its net where the layer conducts."""

    def __init__(self):
        self.shapes = []
        self.texts = []

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box.width() % 5 or box.height() % 5 or box.left % 5 or box.bottom % 5:
            raise ValueError(f"{layer} {box} is off the 5 nm grid")
        self.shapes.append((layer, box, net))

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))


class Row:
    """One row of strips: vss rail at local y 0, n strips, a channel of gate contacts and met1
    tracks, p strips and the vdd rail. A flipped row grows downwards from its base."""

    def __init__(self, canvas, base, flip, tracks, wn, wp):
        self.canvas, self.base, self.flip, self.tracks = canvas, base, flip, tracks
        self.nb = DIFF_TO_TAP
        self.n_top = self.nb + wn
        self.l1 = self.n_top + PAD_CLEAR
        count = 1 + max(index for index in tracks.values())
        self.track_y = [self.l1 + k * TRACK for k in range(count)]
        self.l2 = self.l1 + count * TRACK
        self.p_bottom = self.l2 + PAD_CLEAR
        self.pt = self.p_bottom + wp
        self.height = self.pt + DIFF_TO_TAP
        self.y_sn, self.y_sp = self.nb + STACK, self.pt - STACK
        self.implant = (self.n_top + self.p_bottom) // 2 // 5 * 5
        self.y_mid = (self.l1 + self.l2) // 2 // 5 * 5
        self.points = {}        # net -> x of every connection to its track
        self.stacks = []        # (net, x, local y) of every node stack
        self.pads = {1: [], 2: []}

    def y(self, local):
        return self.base - local if self.flip else self.base + local

    def rect(self, layer, x1, y1, x2, y2, net=None):
        self.canvas.rect(layer, x1, self.y(y1), x2, self.y(y2), net)

    def track(self, net):
        if net not in self.tracks:
            raise ValueError(f"net {net} has no track in the row at {self.base}")
        return self.track_y[self.tracks[net]]

    # Draw a poly contact with its stub to the net's track
    def pad(self, net, x, level):
        y = self.l1 if level == 1 else self.l2
        self.rect("poly", x - 135, y - 165, x + 135, y + 165, net)
        self.rect("licon", x - 85, y - 85, x + 85, y + 85, net)
        self.pads[level].append(x)
        if net in ("vdd", "vss"):
            self.rect("li1", x - 85, y - 175, x + 85, y + 175, net)
            return
        top = self.track(net)
        if (top < y) != (level == 2) and top != y:
            raise ValueError(f"track of {net} lies on the wrong side of its level {level} contact")
        self.rect("li1", x - 85, min(y - 175, top - 85), x + 85, max(y + 175, top + 85), net)
        self.rect("mcon", x - 85, top - 85, x + 85, top + 85, net)
        self.points.setdefault(net, []).append(x)

    # Draw a contacted node: licons, li1 bar and, for a signal, the stack up to met2
    def node(self, net, x, side, bottom, top):
        count = max(1, (top - bottom - 120 - CONTACT) // CONTACT_PITCH + 1)
        span = count * CONTACT + (count - 1) * (CONTACT_PITCH - CONTACT)
        first = (bottom + top - span) // 2
        low, high = first - 80, first + span + 80
        for k in range(count):
            y = first + k * CONTACT_PITCH
            self.rect("licon", x - 85, y, x + 85, y + CONTACT, net)
        if net == "vss":
            low = 165
        elif net == "vdd":
            high = self.height - 165
        else:
            level = self.y_sn if side == "n" else self.y_sp
            low, high = min(low, level - 85), max(high, level + 85)
            self.rect("mcon", x - 85, level - 85, x + 85, level + 85, net)
            self.rect("met1", x - 130, level - 165, x + 130, level + 165, net)
            self.rect("via", x - 75, level - 75, x + 75, level + 75, net)
            self.stacks.append((net, x, level))
        self.rect("li1", x - 85, low, x + 85, high, net)
        return low, high

    def place(self, p_text, n_text, left, wp, wn):
        """Draw a cell from its p and n strips, given as nodes and gates in turn. A node is a net,
        '.net' for an uncontacted series node, or 'left|right' for a break in the diffusion. A gate is
        a net with '*width' or '/length', or '~' for a dummy tied to the strip's rail."""
        p_words, n_words = p_text.split(), n_text.split()
        if len(p_words) != len(n_words) or len(p_words) % 2 == 0:
            raise ValueError(f"strips of unequal length: {p_text!r} / {n_text!r}")

        # Set out the gates and nodes along x
        gates, nodes, x = [], [], left
        for k, (p_word, n_word) in enumerate(zip(p_words, n_words)):
            if k % 2:
                p_net, p_w, length = parse_gate(p_word, wp)
                n_net, n_w, n_length = parse_gate(n_word, wn)
                if length != n_length:
                    raise ValueError(f"gate lengths differ in {p_word} / {n_word}")
                gates.append({"x": x + length // 2, "left": x, "right": x + length, "p": p_net, "n": n_net,
                              "wp": p_w, "wn": n_w})
                x += length
                continue
            ends = k in (0, len(p_words) - 1)
            broken = "|" in p_word or "|" in n_word
            size = END_NODE if ends else 2 * END_NODE + BREAK if broken else GATE_NODE
            nodes.append({"left": x, "right": x + size, "p": p_word, "n": n_word})
            x += size

        # Draw each side's diffusion, contacts and dummies
        for side in ("p", "n"):
            self.strips(side, gates, nodes)

        # Draw the gates
        crossed = set()
        for k, gate in enumerate(gates):
            if k in crossed:
                continue
            p_net, n_net = gate["p"], gate["n"]
            n_low, p_high = self.nb - ENDCAP, self.pt + ENDCAP
            if "~" in (p_net, n_net):
                if n_net != "~":
                    self.rect("poly", gate["left"], n_low, gate["right"], self.l1, n_net)
                    self.pad(n_net, gate["x"], 1)
                if p_net != "~":
                    self.rect("poly", gate["left"], self.l2, gate["right"], p_high, p_net)
                    self.pad(p_net, gate["x"], 2)
                continue
            if p_net == n_net:
                self.rect("poly", gate["left"], n_low, gate["right"], p_high, p_net)
                self.pad(p_net, gate["x"], 1)
                continue
            after = gates[k + 1] if k + 1 < len(gates) else None
            if after and "~" not in (p_net, n_net) and {p_net, n_net} == {after["p"], after["n"]}:
                self.cross(gate, after)
                crossed.add(k + 1)
                continue
            self.rect("poly", gate["left"], n_low, gate["right"], self.l1, n_net)
            self.rect("poly", gate["left"], self.l2, gate["right"], p_high, p_net)
            self.pad(n_net, gate["x"], 1)
            self.pad(p_net, gate["x"], 2)

    def strips(self, side, gates, nodes):
        rail = "vdd" if side == "p" else "vss"
        for k, node in enumerate(nodes):
            word = node[side]
            left_gate = gates[k - 1] if k > 0 else None
            right_gate = gates[k] if k < len(gates) else None
            parts = word.split("|")
            pieces = [(parts[0], node["left"], node["left"] + END_NODE, left_gate, None),
                      (parts[1], node["right"] - END_NODE, node["right"], None, right_gate)] \
                if len(parts) == 2 else [(word, node["left"], node["right"], left_gate, right_gate)]
            for net, x1, x2, before, after in pieces:
                widths = [gate["w" + side] for gate in (before, after) if gate]
                width = min(widths)
                bottom, top = self.strip_span(side, width)
                self.rect("diff", x1, bottom, x2, top)
                if net.startswith("."):
                    continue
                bar = self.node(net, (x1 + x2) // 2, side, bottom, top)

                # Tie a dummy at a strip end to the end node's rail
                for gate, other in ((before, after), (after, before)):
                    if gate and gate[side] == "~" and other is None:
                        if net != rail:
                            raise ValueError(f"dummy beside {net}, not {rail}")
                        self.tie(side, gate, (x1 + x2) // 2, bar)

        # Widen the diffusion under each gate to its own width
        for gate in gates:
            bottom, top = self.strip_span(side, gate["w" + side])
            self.rect("diff", gate["left"] - NOTCH, bottom, gate["right"] + NOTCH, top)

    def strip_span(self, side, width):
        return (self.nb, self.nb + width) if side == "n" else (self.pt - width, self.pt)

    def tie(self, side, gate, x_end, bar):
        level = 1 if side == "n" else 2
        y = self.l1 if level == 1 else self.l2
        rail = "vss" if side == "n" else "vdd"
        if side == "n":
            self.rect("poly", gate["left"], self.nb - ENDCAP, gate["right"], y, rail)
        else:
            self.rect("poly", gate["left"], y, gate["right"], self.pt + ENDCAP, rail)
        self.pad(rail, gate["x"], level)
        self.rect("li1", min(x_end, gate["x"]) - 85, y - 175, max(x_end, gate["x"]) + 85, y + 175, rail)
        edge = bar[1] if side == "n" else bar[0]
        self.rect("li1", x_end - 85, min(edge, y), x_end + 85, max(edge, y), rail)

    def cross(self, first, second):
        """A transmission gate pair whose nets swap between p and n: the net on the lower track
        crosses over in poly, and the other takes a contact on each side."""
        low_net = min((first["p"], first["n"]), key=lambda net: self.tracks[net])
        high_net = first["n"] if low_net == first["p"] else first["p"]
        below, above = (second, first) if first["p"] == low_net else (first, second)
        n_low, p_high = self.nb - ENDCAP, self.pt + ENDCAP
        self.rect("poly", below["left"], n_low, below["right"], self.y_mid + 75, low_net)
        self.rect("poly", min(below["left"], above["left"]), self.y_mid - 75, max(below["right"], above["right"]),
                  self.y_mid + 75, low_net)
        self.rect("poly", above["left"], self.y_mid - 75, above["right"], p_high, low_net)
        self.pad(low_net, below["x"], 1)
        self.rect("poly", above["left"], n_low, above["right"], self.l1, high_net)
        self.rect("poly", below["left"], self.l2, below["right"], p_high, high_net)
        self.pad(high_net, above["x"], 1)
        self.pad(high_net, below["x"], 2)

    def extend(self, net, *xs):
        self.points.setdefault(net, []).extend(xs)

    def rails(self, left, right):
        for local, tap_layer_implant, net in ((0, "psdm", "vss"), (self.height, "nsdm", "vdd")):
            self.rect("met1", left, local - RAIL, right, local + RAIL, net)
            self.rect("li1", left, local - 165, right, local + 165, net)
            self.rect("tap", left, local - TAP, right, local + TAP)
            self.rect(tap_layer_implant, left - 150, local - IMPLANT, right + 150, local + IMPLANT)
            for x in range(left + 200, right - 199, 490):
                self.rect("licon", x - 85, local - 85, x + 85, local + 85, net)
                self.rect("mcon", x - 85, local - 85, x + 85, local + 85, net)
        self.rect("nsdm", left - 150, IMPLANT, right + 150, self.implant)
        self.rect("psdm", left - 150, self.implant, right + 150, self.height - IMPLANT)
        for level, xs in self.pads.items():
            if xs:
                y = self.l1 if level == 1 else self.l2
                self.rect("npc", min(xs) - 200, y - 185, max(xs) + 200, y + 185)

    def wires(self):
        """A met1 line on each net's track from its first to its last connection, with a pad at each."""
        taken = {}
        for net, xs in self.points.items():
            y = self.track(net)
            x1, x2 = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            for other, (o1, o2) in taken.get(y, {}).items():
                if x1 < o2 + 140 and o1 < x2 + 140:
                    raise ValueError(f"{net} and {other} share a track at {self.base} over {max(x1, o1)}")
            taken.setdefault(y, {})[net] = (x1, x2)
            self.rect("met1", min(xs), y - 70, max(xs), y + 70, net)
            for x in set(xs):
                self.rect("met1", x - VIA_REACH, y - HALF_TRACK, x + VIA_REACH, y + HALF_TRACK, net)


def parse_gate(word, width):
    length = 150
    if "/" in word:
        word, text = word.split("/")
        length = um(float(text))
    if "*" in word:
        word, text = word.split("*")
        width = um(float(text))
    return word, width, length


def mirror(text, names):
    """A strip read from the other end, with its nets renamed."""
    def renamed(part):
        core = re.match(r"\.?([^*/]+)", part)[1]
        return part.replace(core, names.get(core, core), 1)

    return " ".join("|".join(renamed(part) for part in reversed(word.split("|"))) for word in reversed(text.split()))


# Cells of the b half and of the centre, left to right
BUFFER = ("vdd ~ vdd b_n b_buf b_n vdd b_n b_buf b_n vdd b b_n b vdd ~ vdd",
          "vss ~ vss b_n b_buf b_n vss b_n b_buf b_n vss b b_n b vss ~ vss")
FILTER = ("latch_a latch_b grant_b", "vss latch_b grant_b")
LATCH = ("vdd ~ vdd a_buf latch_a latch_b vdd latch_a latch_b b_buf vdd a_buf latch_a latch_b vdd latch_a latch_b b_buf vdd "
         "~ vdd",
         "vss ~ vss a_buf .latch_a_mid1 latch_b latch_a|latch_b latch_a .latch_b_mid1 b_buf vss a_buf .latch_a_mid2 "
         "latch_b latch_a|latch_b latch_a .latch_b_mid2 b_buf vss ~ vss")
BOTH = ("vdd ~ vdd b_buf both_n a_buf vdd b_buf both_n a_buf vdd ~ vdd",
        "vss ~ vss b_buf .both_mid1 a_buf both_n b_buf .both_mid2 a_buf vss ~ vss")
FLOP = ("grant_b strobe master strobe_n .master_fp master_n vdd master*0.84 master_n strobe_n slave strobe .slave_fp "
        "slave_n vdd slave*0.84 bb slave*0.84 vdd slave*0.84 slave_n",
        "grant_b strobe_n master strobe .master_fn master_n vss master master_n strobe slave strobe_n .slave_fn "
        "slave_n vss slave bb slave vss slave slave_n")
STROBE = [("delay1 both_n/0.7 vdd delay1/0.7 delay2", "delay1 both_n/0.7 vss delay1/0.7 delay2"),
          ("delay3 delay2/0.7 vdd delay3 strobe_n delay3 vdd strobe_n strobe strobe_n vdd",
           "delay3 delay2/0.7 vss delay3 strobe_n delay3 vss strobe_n strobe strobe_n vss")]
SWAP = {"b": "a", "b_n": "a_n", "b_buf": "a_buf", "latch_a": "latch_b", "latch_b": "latch_a", "grant_b": "grant_a"}
COPY = {"grant_b": "grant_a", "bb": "mirror_bb",
        **{name: "mirror_" + name for name in ("master", "master_n", "master_fp", "master_fn", "slave", "slave_n",
                                               "slave_fp", "slave_fn")}}

# Tracks of each row, from the n side
TRACKS = [{"vss:0": 0, "a": 1, "latch_a": 1, "b": 1, "a_n": 2, "latch_b": 2, "b_n": 2, "vss:3": 3, "a_buf": 4,
           "b_buf": 5, "vss:6": 6},
          {"strobe": 0, "b_buf": 1, "master": 1, "slave": 1, "mirror_master": 1, "mirror_slave": 1, "a_buf": 2,
           "master_n": 2, "slave_n": 2, "mirror_master_n": 2, "mirror_slave_n": 2, "strobe_n": 3, "both_n": 4,
           "bb": 4, "mirror_bb": 4},
          {"delay1": 0, "delay3": 0, "both_n": 1, "delay2": 1, "strobe_n": 2, "strobe": 3}]

# Positions of the b-half cells and of the wires that are not on a cell's own columns, in nm from
# the axis
FILTER_LEFT = 3940       # leaves room in the break for the b_buf riser
BUFFER_LEFT = 4980
EDGE = 10700
VSS_STRAP, VDD_STRAP, BUF_RISER, STROBE_RISER, STROBE_N_RISER = 9900, 10400, 3540, -2000, 1040


def width(cell):
    """The length of a cell's strips, as place() sets them out."""
    p_words, n_words = (text.split() for text in cell)
    total = 0
    for k, (p_word, n_word) in enumerate(zip(p_words, n_words)):
        if k % 2:
            total += parse_gate(p_word, 0)[2]
        elif k in (0, len(p_words) - 1):
            total += END_NODE
        else:
            total += 2 * END_NODE + BREAK if "|" in p_word + n_word else GATE_NODE
    return total


def both_sides(row, cell, left, wp, wn, names):
    """Place a b-half cell and its mirror image in the a half."""
    row.place(*cell, left, wp, wn)
    right = left + width(cell)
    row.place(mirror(cell[0], names), mirror(cell[1], names), -right, wp, wn)


def riser(canvas, net, x, ys, vias):
    """A met2 wire up a column, with a pad at each level that it reaches and a via where given."""
    canvas.rect("met2", x - 70, min(ys), x + 70, max(ys), net)
    for y in ys:
        canvas.rect("met2", x - HALF_TRACK, y - VIA_REACH, x + HALF_TRACK, y + VIA_REACH, net)
    for y in vias:
        canvas.rect("via", x - 75, y - 75, x + 75, y + 75, net)


def draw():
    canvas = Canvas()

    # Stack the rows: latch, then flops flipped onto its vdd rail, then the strobe delay
    # A flipped row's base is its top rail.
    latch_row = Row(canvas, 0, False, TRACKS[0], 1000, 840)
    flop_row = Row(canvas, 0, True, TRACKS[1], 420, 840)
    flop_row.base = latch_row.height + flop_row.height
    strobe_row = Row(canvas, flop_row.base, False, TRACKS[2], 420, 840)
    rows = (latch_row, flop_row, strobe_row)

    # Place the cells, each flop with its input over its filter's output
    grant = FILTER_LEFT + width(FILTER) - END_NODE // 2
    latch_row.place(*LATCH, -width(LATCH) // 2, 420, 1000)
    both_sides(latch_row, FILTER, FILTER_LEFT, 840, 420, SWAP)
    both_sides(latch_row, BUFFER, BUFFER_LEFT, 840, 420, SWAP)
    flop_row.place(*BOTH, -width(BOTH) // 2, 420, 420)
    both_sides(flop_row, FLOP, grant - END_NODE // 2, 420, 420, COPY)
    left = -END_NODE - um(0.7) // 2
    for cell in STROBE:
        strobe_row.place(*cell, left, 840, 420)
        left += width(cell) + BREAK

    # Join each row's stacks to one another and to the net's track
    for row in rows:
        columns = {}
        for net, x, level in row.stacks:
            columns.setdefault((net, x), []).append(level)
        for (net, x), levels in columns.items():
            ends = levels + ([row.track(net)] if net in row.tracks else [])
            vias = [row.y(row.track(net))] if net in row.tracks else []
            riser(canvas, net, x, [row.y(level) for level in ends], vias)
            if net in row.tracks:
                row.extend(net, x)

    # Rise between rows
    between = [("grant_a", -grant, latch_row.y(latch_row.y_sn), flop_row.y(flop_row.y_sn), []),
               ("grant_b", grant, latch_row.y(latch_row.y_sn), flop_row.y(flop_row.y_sn), []),
               ("a_buf", -BUF_RISER, latch_row.y(latch_row.track("a_buf")), flop_row.y(flop_row.track("a_buf")), None),
               ("b_buf", BUF_RISER, latch_row.y(latch_row.track("b_buf")), flop_row.y(flop_row.track("b_buf")), None),
               ("both_n", 0, flop_row.y(flop_row.track("both_n")), strobe_row.y(strobe_row.track("both_n")), None),
               ("strobe_n", -STROBE_N_RISER, strobe_row.y(strobe_row.track("strobe_n")),
                flop_row.y(flop_row.track("strobe_n")), None),
               ("strobe_n", STROBE_N_RISER, strobe_row.y(strobe_row.track("strobe_n")),
                flop_row.y(flop_row.track("strobe_n")), None),
               ("strobe", STROBE_RISER, strobe_row.y(strobe_row.track("strobe")), flop_row.y(flop_row.track("strobe")),
                None)]
    for net, x, y_from, y_to, vias in between:
        riser(canvas, net, x, [y_from, y_to], [y_from, y_to] if vias is None else vias)
        for row in rows:
            if net in row.tracks and row.y(row.track(net)) in (y_from, y_to):
                row.extend(net, x)

    # Match the buffered inputs' wires in length by mirroring each one's ends onto the other
    for row in (latch_row, flop_row):
        a_points, b_points = list(row.points["a_buf"]), list(row.points["b_buf"])
        row.extend("a_buf", *(-x for x in b_points))
        row.extend("b_buf", *(-x for x in a_points))

    # Carry the ports and the copy's output to the edges, and the shields across the row
    latch_row.extend("a", -EDGE)
    latch_row.extend("b", EDGE)
    flop_row.extend("bb", EDGE - 160)
    flop_row.extend("mirror_bb", -EDGE + 160)
    for shield in ("vss:0", "vss:3", "vss:6"):
        latch_row.extend(shield, -VSS_STRAP, VSS_STRAP)

    # Tie the rails and shields together at both ends
    for side in (-1, 1):
        shields = [latch_row.y(latch_row.track(name)) for name in ("vss:0", "vss:3", "vss:6")]
        levels = [latch_row.y(0), strobe_row.y(0), *shields]
        riser(canvas, "vss", side * VSS_STRAP, levels, levels)
        levels = [latch_row.y(latch_row.height), strobe_row.y(strobe_row.height)]
        riser(canvas, "vdd", side * VDD_STRAP, levels, levels)

    # Draw tracks, rails, implants and wells
    for row in rows:
        row.wires()
        row.rails(-EDGE - 400, EDGE + 400)
    for row in rows:
        low, high = row.y(row.p_bottom - 300), row.y(row.height + 400)
        canvas.rect("nwell", -EDGE - 600, low, EDGE + 600, high)

    # Label the ports and the nets that benches probe
    canvas.label("met1", "vss", -EDGE, latch_row.y(0))
    canvas.label("met1", "vdd", -EDGE, latch_row.y(latch_row.height))
    canvas.label("met1", "a", -EDGE, latch_row.y(latch_row.track("a")))
    canvas.label("met1", "b", EDGE, latch_row.y(latch_row.track("b")))
    canvas.label("met1", "bb", EDGE - 160, flop_row.y(flop_row.track("bb")))
    for net in ("latch_a", "latch_b", "a_buf", "b_buf"):
        canvas.label("met1", net, 0, latch_row.y(latch_row.track(net)))
    canvas.label("met2", "grant_a", -grant, latch_row.y(latch_row.height))
    canvas.label("met2", "grant_b", grant, latch_row.y(latch_row.height))
    for net in ("strobe", "strobe_n"):
        canvas.label("met1", net, 0, flop_row.y(flop_row.track(net)))
    return canvas


def conflicts(canvas):
    """Shapes of different nets on one layer that touch or sit closer than the layer's spacing."""
    spacing = {"poly": 210, "li1": 170, "met1": 140, "met2": 140}
    found = []
    for layer, gap in spacing.items():
        regions = {}
        for shape_layer, box, net in canvas.shapes:
            if shape_layer == layer and net:
                regions.setdefault(net.split(":")[0], db.Region()).insert(box)
        for net, region in regions.items():
            others = db.Region()
            for other, other_region in regions.items():
                if other != net:
                    others += other_region
            close = region.merged().separation_check(others.merged(), gap)
            touching = region & others
            for edge in close.each():
                found.append(f"{layer}: {net} is closer than {gap} nm to another net at {edge.first.p1}")
            for polygon in touching.each():
                found.append(f"{layer}: {net} touches another net at {polygon.bbox().center()}")
    return found


def write(canvas, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("zebrel_arbiter")
    regions = {}
    for layer, box, _ in canvas.shapes:
        regions.setdefault(layer, db.Region()).insert(box)
    for layer, region in regions.items():
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())
    for layer, text, x, y in canvas.texts:
        cell.shapes(layout.layer(*TEXTS[layer])).insert(db.Text(text, x, y))
    layout.write(path)
    return cell.bbox()


def main():
    parser = argparse.ArgumentParser(description="Draw the Zebrel arbiter into a GDS file")
    parser.add_argument("gds", help="file to write")
    chosen = parser.parse_args()
    print("[layout] drawing zebrel_arbiter", file=sys.stderr)
    canvas = draw()
    found = conflicts(canvas)
    for line in found:
        print(f"[layout] {line}", file=sys.stderr)
    if found:
        sys.exit(f"[layout] {len(found)} conflicts between nets, nothing written")
    box = write(canvas, chosen.gds)
    print(f"[layout] wrote {chosen.gds}: {box.width() / 1000:g} x {box.height() / 1000:g} um", file=sys.stderr)


if __name__ == "__main__":
    main()
