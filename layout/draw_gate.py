"""Pulse gate layout"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "pulse_gate.spice"
BUILD = ROOT / "build" / "layout"
PDK = Path("/opt/pdk") / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
CELL = "pulse_gate"

# All lengths in um, on Magic's 5 nm grid.
GRID = 0.005
FINGER_MAX = 3.5            # widest finger, sets the row height
FINGERS_MAX = 16            # a longer switch is split into pieces
CONTACT_GAP = 0.33          # contact 0.17 plus 0.08 to the gate on each side
SLOT_GAP = 0.5              # between device slots
STUB = 0.26                 # met2 stub and via1 width
STUB_PITCH = 0.40
TRACK = 0.26                # met1 track height
TRACK_PITCH = 0.5
CHANNEL_MARGIN = 0.3
RAIL = 0.5                  # tap rail height

# Bank: MIM units of 2 by 5 um, 0.84 um apart, eight rows; bit 5 takes four columns, bit 4 two, bit 3 one,
# and bits 2, 1 and 0 share the last column. The places are local to the bank, which is drawn mirrored left to
# right above the devices, so that bits 0 to 2 and their drops come to the left above their switches.
MIM = (2.0, 5.0)            # width and height of a unit, the schematic's w and l
MIM_SPACE = 0.84
MIM_PITCH = (MIM[0] + MIM_SPACE, MIM[1] + MIM_SPACE)
MIM_ROWS = 8
MIM_PLACES = {5: [(c, r) for c in range(4) for r in range(8)],
              4: [(c, r) for c in (4, 5) for r in range(8)],
              3: [(6, r) for r in range(8)],
              2: [(7, r) for r in range(4)],
              1: [(7, 4), (7, 5)],
              0: [(7, 6)]}

# Reset wire: three met3 passes of one cell width, the run back three gate pitches.
RESET_PASSES = 3
RESET_WIDTH = 0.3
RESET_SPACE = 1.2

# Row of each device, left to right; a device not named here goes at the end of its type's row.
# The devices with their drains on crit lead each row, so that one met2 bar joins their drains to crit's spine in
# the left margin; the other devices on crit follow, and the reset devices sit at the right.
ROWS = {
    "nmos": ["XMin", "XMtin", "XMfire", "XMkn", "XMon", "XMfn", "XMtune", "XMfoot", "XMrna", "XMrnb"],
    "pmos": ["XMtp", "XMrst", "XMkeep", "XMfp", "XMop", "XMrpb", "XMrpa"],
    "switch": ["XSb0", "XSb1", "XSb2", "XSb3", "XSb4", "XSb5"],
}


def snap(value):
    return round(value / GRID) * GRID


class LayoutError(RuntimeError):
    pass


# schematic

def parse_schematic(path):
    """Devices of the gate's subcircuit: MOS and MIM instances with their nets and sizes."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match or match.group(1) != CELL:
        raise LayoutError(f"{path}: no .subckt {CELL}")
    ports = match.group(2).split()
    mos, caps, others = [], [], []
    for raw in match.group(3).splitlines():
        line = raw.split("*")[0].strip() if not raw.lstrip().startswith("*") else ""
        if not line:
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].upper() == "X" and "fet" in nodes[-1]:
            drain, gate, source, bulk, model = nodes[:5]
            mos.append({"name": words[0], "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
                        "w": float(params["w"]), "l": float(params["l"]), "m": int(params.get("m", 1))})
        elif words[0][0].upper() == "X" and "cap_mim" in nodes[-1]:
            caps.append({"name": words[0], "top": nodes[0], "bottom": nodes[1], "model": nodes[2],
                         "w": float(params["w"]), "l": float(params["l"]), "m": int(params.get("m", 1))})
        else:
            others.append(words[0])
    return ports, mos, caps, others


# drawing primitives

class Drawing:
    def __init__(self):
        self.rects = []
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 < GRID / 2 or y2 - y1 < GRID / 2:
            raise LayoutError(f"empty {layer} rectangle at {x1} {y1}")
        self.rects.append((layer, x1, y1, x2, y2))

    def via1(self, x, y):
        self.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, snap(x), snap(y)))

    def tcl(self):
        lines = []
        for layer, x1, y1, x2, y2 in self.rects:
            lines.append(f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um")
            lines.append(f"paint {layer}")
        return lines


# devices

class Device:
    """One MOS device drawn as fingers: gate bar on one side, source bar on the other, drains joined on met2.

    Local coordinates have strip 0 at x = 0 and the diffusion from y = 0 to y = finger width, with the gate bar
    above; a mirrored device is flipped in y, so its gate bar lies below.
    """

    def __init__(self, name, kind, model, d, g, s, w, l, fingers):
        self.name, self.kind, self.model = name, kind, model
        self.d, self.g, self.s = d, g, s
        self.l = l
        self.nf = fingers
        self.wf = snap(w / fingers)
        self.pitch = snap(l + CONTACT_GAP)
        self.strips = [i * self.pitch for i in range(fingers + 1)]
        self.fingers = [x + CONTACT_GAP / 2 + l / 2 for x in self.strips[:-1]]
        self.s_strips = self.strips[0::2]
        self.d_strips = self.strips[1::2]
        self.diff = (-0.145, self.strips[-1] + 0.145)
        self.d_bar = (min(self.d_strips) - 0.16, self.diff[1] + 0.6)
        self.origin = (0.0, 0.0)
        self.mirror = False
        self.drain_level = None
        self.fit(0, +1)

    def fit(self, drain_side, source_side):
        """Drain bar at the edge on the drain net's side; room left of the sources for a stub to the gate side."""
        self.drain_side = drain_side
        self.s_bar = (-0.115 - (0.75 if source_side > 0 else 0.3), max(self.s_strips) + 0.115)
        self.left = self.s_bar[0]
        self.right = self.d_bar[1]
        self.width = self.right - self.left

    def place(self, x_left, y_base, mirror):
        self.origin = (x_left - self.left, y_base)
        self.mirror = mirror

    def to_global(self, x, y):
        return self.origin[0] + x, self.origin[1] + (-y if self.mirror else y)

    def grect(self, drawing, layer, x1, y1, x2, y2):
        gx1, gy1 = self.to_global(x1, y1)
        gx2, gy2 = self.to_global(x2, y2)
        drawing.rect(layer, gx1, gy1, gx2, gy2)

    @property
    def drain_y(self):
        """Local y of the drain bar: a bus's level, or at the edge on the drain net's side for a short stub."""
        if self.drain_level is not None:
            return self.drain_level
        if self.drain_side > 0:
            return self.wf - 0.16
        if self.drain_side < 0:
            return 0.16
        return self.wf / 2

    @property
    def top(self):
        """Extent on the gate side, in local y."""
        return self.wf + 0.55

    def draw(self, drawing):
        n = self.kind == "nmos"
        diff, contact = ("ndiff", "ndiffc") if n else ("pdiff", "pdiffc")
        wf = self.wf

        # diffusion, fingers, gate bar
        self.grect(drawing, diff, self.diff[0], 0, self.diff[1], wf)
        for xf in self.fingers:
            self.grect(drawing, "poly", xf - self.l / 2, -0.13, xf + self.l / 2, wf + 0.22)
        self.grect(drawing, "poly", self.fingers[0] - 0.14, wf + 0.22, self.fingers[-1] + 0.14, wf + 0.55)
        if "lvt" in self.model:
            for xf in self.fingers:
                self.grect(drawing, "nmoslvt" if n else "pmoslvt", xf - self.l / 2, 0, xf + self.l / 2, wf)

        # gate contacts and their met1 bar
        for xf in self.fingers:
            self.grect(drawing, "pc", xf - 0.085, wf + 0.30, xf + 0.085, wf + 0.47)
            self.grect(drawing, "viali", xf - 0.085, wf + 0.30, xf + 0.085, wf + 0.47)
        self.grect(drawing, "locali", self.fingers[0] - 0.165, wf + 0.30, self.fingers[-1] + 0.165, wf + 0.47)
        self.grect(drawing, "metal1", self.left, wf + 0.27, self.right, wf + 0.50)

        # source and drain strips
        for x in self.strips:
            self.grect(drawing, contact, x - 0.085, 0.06, x + 0.085, wf - 0.06)
            self.grect(drawing, "locali", x - 0.085, -0.02, x + 0.085, wf + 0.02)
            self.grect(drawing, "viali", x - 0.085, 0.06, x + 0.085, wf - 0.06)
        for x in self.s_strips:
            self.grect(drawing, "metal1", x - 0.115, -0.49, x + 0.115, wf)
        for x in self.d_strips:
            self.grect(drawing, "metal1", x - 0.115, 0, x + 0.115, wf)

        # source bar on met1, drains joined on met2
        self.grect(drawing, "metal1", self.s_bar[0], -0.49, self.s_bar[1], -0.17)
        ym = self.drain_y
        for x in self.d_strips:
            self.grect(drawing, "metal1", x - 0.13, ym - 0.16, x + 0.13, ym + 0.16)
            self.grect(drawing, "via1", x - 0.13, ym - 0.13, x + 0.13, ym + 0.13)
        self.grect(drawing, "metal2", self.d_bar[0], ym - 0.13, self.d_bar[1], ym + 0.13)

    def terminals(self):
        """Each terminal's net, side (+1 gate side, -1 bar side), allowed local x range and local y of its pad."""
        wf = self.wf
        out = [("g", self.g, +1, (self.left + 0.16, self.right - 0.16), wf + 0.385)]
        out.append(("d", self.d, +1, (self.d_strips[0], self.d_bar[1] - 0.16), self.drain_y))
        out.append(("d", self.d, -1, (self.d_strips[0], self.d_bar[1] - 0.16), self.drain_y))
        out.append(("s", self.s, -1, (self.s_bar[0] + 0.16, self.s_bar[1] - 0.16), -0.33))
        out.append(("s", self.s, +1, (self.s_bar[0] + 0.16, -0.40), -0.33))
        return out


def build_devices(mos):
    devices = {}
    for item in mos:
        kind = "nmos" if "nfet" in item["model"] else "pmos"
        if item["m"] > 1:
            pieces = math.ceil(item["m"] / FINGERS_MAX)
            counts = [item["m"] // pieces + (1 if k < item["m"] % pieces else 0) for k in range(pieces)]
            parts = [(f"{item['name']}_{k}", count * item["w"], count) for k, count in enumerate(counts)]
        else:
            nf = max(1, math.ceil(item["w"] / FINGER_MAX - 1e-9))
            parts = [(item["name"], item["w"], nf)]
        devices[item["name"]] = [Device(name, kind, item["model"], item["d"], item["g"], item["s"], w, item["l"], nf)
                                 for name, w, nf in parts]
    return devices


# routing

class Channel:
    """A horizontal channel: met1 tracks, one net each, reached by met2 stubs at distinct x."""

    def __init__(self, name):
        self.name = name
        self.stubs = []          # (net, x range, pad y, pad via needed)
        self.fixed = []          # (net, x) feedthroughs and ports at fixed x
        self.reserved = []       # x taken by a line that only passes
        self.rails = {}          # net -> y of a tap rail at the channel's edge
        self.extend = {}         # net -> x that its track must reach
        self.y0 = self.y1 = 0.0

    def assign_x(self):
        """Stub positions at least a pitch apart, earliest deadline first along the channel."""
        # A stub may meet a fixed point of its own net.
        blocked = [(x, None) for x in self.reserved] + [(x, net) for net, x in self.fixed]
        pending = sorted(self.stubs, key=lambda stub: stub[1][0])
        placed, position, ready = [], -1e9, []
        while pending or ready:
            if not ready:
                position = max(position, pending[0][1][0])
            while pending and pending[0][1][0] <= position + 1e-9:
                ready.append(pending.pop(0))
            ready.sort(key=lambda stub: stub[1][1])

            # the next free place at or after position, or a fixed point of the stub's own net close by
            net, (low, high) = ready[0][0], ready[0][1]
            spots = [x for x, owner in blocked if owner == net and abs(x - position) < STUB_PITCH - 1e-6
                     and low - 1e-6 <= x <= high + 1e-6] + [position]

            def clashes(spot):
                return [x for x, owner in blocked
                        if abs(x - spot) < STUB_PITCH - 1e-6 and not (owner == net and abs(x - spot) < 1e-9)]
            free = [spot for spot in spots if not clashes(spot)]
            if not free:
                position = max(clashes(position)) + STUB_PITCH
                continue
            position = free[0]
            net, (low, high), pad_y, via = ready.pop(0)
            if position > high + 1e-6:
                raise LayoutError(f"channel {self.name}: no room for a stub of {net} in {low:.2f} to {high:.2f}")
            placed.append((net, snap(position), pad_y, via))
            blocked.append((position, None))
            position += STUB_PITCH
        return placed

    def nets(self, placed):
        spans = {}
        for net, x, _, _ in placed:
            spans.setdefault(net, []).append(x)
        for net, x in self.fixed:
            spans.setdefault(net, []).append(x)
        for net, x in self.extend.items():
            spans.setdefault(net, []).append(x)
        return {net: (min(xs), max(xs)) for net, xs in spans.items()}

    def tracks(self, spans):
        """Left-edge track assignment; a rail net uses its rail."""
        rows = []
        assignment = {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            if net in self.rails:
                continue
            for index, last in enumerate(rows):
                if last < low - 0.8:
                    rows[index] = high
                    assignment[net] = index
                    break
            else:
                assignment[net] = len(rows)
                rows.append(high)
        return assignment, len(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--no-magic", action="store_true")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # the schematic as drawn, which the ratio bench simulates beside the extraction
    schematic = Path(args.schematic)
    (out / f"{CELL}_schematic.spice").write_text(schematic.read_text())
    ports, mos, caps, others = parse_schematic(schematic)
    devices = build_devices(mos)
    drawing = Drawing()
    layout = plan(ports, devices, caps, drawing)
    tcl = out / f"{CELL}.tcl"
    tcl.write_text("\n".join(layout["tcl"]) + "\n")
    print(f"{len(drawing.rects)} rectangles, cell {layout['width']:.2f} x {layout['height']:.2f} um")
    print(f"area_um2 = {layout['width'] * layout['height']:.0f}")
    if others:
        print("not drawn, wire estimates that the layout replaces: " + ", ".join(others))
    (out / "rects.txt").write_text("\n".join(" ".join(str(v) for v in r) for r in drawing.rects) + "\n")
    (out / "area.txt").write_text(f"{layout['width']:.3f} {layout['height']:.3f}\n")
    if args.no_magic:
        return
    run_magic(tcl, out)
    run_klayout(out)


def check_bank(caps):
    """The schematic's bank units must be the drawn ones: one unit size, and each bit's count its places."""
    found = {}
    for cap in caps:
        match = re.fullmatch(r"XCb(\d)", cap["name"])
        if not match:
            raise LayoutError(f"{cap['name']}: a capacitor that is not a bank bit cannot be drawn")
        if abs(cap["w"] - MIM[0]) > 1e-6 or abs(cap["l"] - MIM[1]) > 1e-6:
            raise LayoutError(f"{cap['name']}: unit of {cap['w']:g} by {cap['l']:g} um, the drawing has "
                              f"{MIM[0]:g} by {MIM[1]:g} um")
        found[int(match.group(1))] = cap["m"]
    wanted = {bit: len(places) for bit, places in MIM_PLACES.items()}
    if found != wanted:
        raise LayoutError(f"bank units per bit {found} in the schematic, {wanted} drawn")


def plan(ports, devices, caps, drawing):
    check_bank(caps)
    rows = {}
    for row, names in ROWS.items():
        rows[row] = [piece for name in names if name in devices for piece in devices[name]]
    named = {name for names in ROWS.values() for name in names}
    for name, pieces in devices.items():
        if name not in named:
            kind = pieces[0].kind
            rows["nmos" if kind == "nmos" else ("switch" if name.startswith("XSb") else "pmos")] += pieces
    missing = [name for names in ROWS.values() for name in names if name not in devices]
    if missing:
        print("placement names devices that the schematic no longer has: " + ", ".join(missing))

    x_start = 2.0

    # rows left to right
    for row, pieces in rows.items():
        for device in pieces:
            device.fit(choose_side(row, device.d), choose_side(row, device.s))
        x = x_start
        for device in pieces:
            device.row = row
            device.x_left = x
            x += device.width + SLOT_GAP
    row_right = {row: (max(d.x_left + d.width for d in pieces) if pieces else x_start) for row, pieces in rows.items()}

    # crit buses: the devices that lead a row with their drains on crit share one met2 bar at the narrowest one's
    # mid-height, which runs to crit's spine in the left margin, so they need no stubs
    vss_feed_x = 0.8
    spine_x = vss_feed_x + STUB_PITCH + 0.1
    buses = {}
    for row, pieces in rows.items():
        run = []
        for device in pieces:
            if device.d != "crit":
                break
            run.append(device)
        if run:
            buses[row] = run
            for device in run:
                device.drain_level = min(d.wf for d in run) / 2
    on_bus = {device for run in buses.values() for device in run}

    # channels from the bottom: C0 rail vss, nmos, C1, pmos, C2 rail vdd, C3, switches, C4, bank drops
    # The switch row faces C3 with its gates and C4 with the bank nets.
    channels = {name: Channel(name) for name in ("C0", "C1", "C2", "C3", "C4")}
    sides = {"nmos": ("C1", "C0", False), "pmos": ("C1", "C2", True), "switch": ("C3", "C4", True)}
    channels["C0"].rails["vss"] = None
    channels["C2"].rails["vdd"] = None

    # terminal sides: the gate to the gate side, a source or drain to the side where its net runs
    for row, pieces in rows.items():
        gate_channel, bar_channel, mirror = sides[row]
        for device in pieces:
            for term, net, side, (low, high), pad_y in device.terminals():
                channel = gate_channel if side > 0 else bar_channel
                if term != "g" and side != choose_side(row, net):
                    continue
                if term == "d" and device in on_bus:
                    continue
                x0 = device.x_left - device.left
                channels[channel].stubs.append((net, (x0 + low, x0 + high), (device, term, pad_y),
                                                term in ("g", "s")))

    # feedthroughs between the channels that a net reaches, in the right margin clear of the bank's drops
    order = ["C0", "C1", "C2", "C3", "C4"]
    cell_right_rows = max(row_right.values())
    out_feed_x = max(row_right["nmos"], row_right["pmos"]) + 0.6
    bank_right = vss_feed_x + 1.16 + 8 * MIM_PITCH[0] - MIM_SPACE
    drops = {bit: bank_right - xd for bit, xd in bank_drops(0.0).items()}
    reach = {}
    for name, channel in channels.items():
        for net, *_ in channel.stubs:
            reach.setdefault(net, set()).add(name)
    for bit in drops:
        reach.setdefault(f"x{bit}", set()).add("C4")
    feeds = []
    x_right = max(row_right["pmos"], row_right["switch"]) + 0.6
    for net in sorted(reach):
        if net in ("vss", "vdd"):
            continue
        names = sorted(reach[net], key=order.index)
        for low, high in zip(names, names[1:]):
            while any(abs(x_right - xd) < STUB_PITCH for xd in drops.values()) or \
                    abs(x_right - out_feed_x) < STUB_PITCH:
                x_right += 0.1
            feeds.append((net, low, high, x_right))
            x_right += STUB_PITCH

    for net, low, high, xf in feeds:
        channels[low].fixed.append((net, xf))
        channels[high].fixed.append((net, xf))
        for name in order[order.index(low) + 1:order.index(high)]:
            channels[name].reserved.append(xf)
    for name in order[1:]:
        channels[name].reserved.append(vss_feed_x)
    channels["C0"].fixed.append(("vss", vss_feed_x))
    channels["C1"].fixed.append(("crit", spine_x))
    for name in ("C2", "C3"):
        channels[name].reserved.append(spine_x)
    channels["C1"].fixed.append(("out", out_feed_x))
    channels["C0"].reserved.append(out_feed_x)

    # bank connection points in C4, below the bank's drops, at fixed places
    for bit, xd in drops.items():
        channels["C4"].fixed.append((f"x{bit}", xd))

    # ports at the cell's edges for the ring: in from the left, out and reset to the right
    cell_width = snap(max(cell_right_rows, out_feed_x, max(xd for xd in drops.values()),
                          max((xf for *_, xf in feeds), default=0.0) + 0.5,
                          bank_right + 0.5) + 1.0)
    channels["C1"].extend["in"] = 0.3
    channels["C1"].extend["out"] = cell_width - 0.3
    channels["C1"].extend["reset"] = cell_width - 0.3

    # stub positions and track counts
    placed = {name: ch.assign_x() for name, ch in channels.items()}
    spans = {name: ch.nets(placed[name]) for name, ch in channels.items()}
    tracks = {name: ch.tracks(spans[name]) for name, ch in channels.items()}

    # vertical plan
    def row_height(pieces):
        return max((d.wf for d in pieces), default=0.42)

    def channel_height(name):
        return 2 * CHANNEL_MARGIN + tracks[name][1] * TRACK_PITCH

    y = 0.0
    reset_bottom = y
    y += RESET_PASSES * (RESET_WIDTH + RESET_SPACE) + 0.5
    vss_rail = (y, y + RAIL)
    y += RAIL
    channels["C0"].y0, y = y, y + channel_height("C0") + 0.3
    channels["C0"].y1 = y - 0.3
    y_n = y + 0.49
    y = y_n + row_height(rows["nmos"]) + 0.55 + 0.3
    channels["C1"].y0, y = y, y + channel_height("C1")
    channels["C1"].y1 = y
    y += 0.3
    y_p_gate = y
    y_p = y + row_height(rows["pmos"]) + 0.55
    y = y_p + 0.49 + 0.3
    channels["C2"].y0, y = y, y + channel_height("C2")
    channels["C2"].y1 = y
    vdd_rail = (y, y + RAIL)
    y += RAIL + 0.3
    channels["C3"].y0, y = y, y + channel_height("C3")
    channels["C3"].y1 = y
    y += 0.3
    y_s = y + row_height(rows["switch"]) + 0.55
    y = y_s + 0.49 + 0.3
    channels["C4"].y0, y = y, y + channel_height("C4")
    channels["C4"].y1 = y

    # The bank sits above the devices, not over them: its met3 sheet at vss over the routing added 9.5 fF to
    # crit. The drops' via2 pads lie just above C4's tracks.
    bank_y0 = y + 2.4
    cell_height = snap(bank_y0 + MIM_ROWS * MIM_PITCH[1] - MIM_SPACE + 1.0)
    channels["C0"].rails["vss"] = (vss_rail[0] + vss_rail[1]) / 2
    channels["C2"].rails["vdd"] = (vdd_rail[0] + vdd_rail[1]) / 2

    # place and draw the devices
    bases = {"nmos": (y_n, False), "pmos": (y_p, True), "switch": (y_s, True)}
    for row, pieces in rows.items():
        base, mirror = bases[row]
        for device in pieces:
            device.place(device.x_left, base, mirror)
            device.draw(drawing)

    # wells and tap rails
    draw_rail(drawing, "psubdiff", "psubdiffcont", vss_rail, cell_width)
    draw_rail(drawing, "nsubdiff", "nsubdiffcont", vdd_rail, cell_width)
    nwell_low = y_p - row_height(rows["pmos"]) - 0.4
    nwell_high = y_s + 0.4
    drawing.rect("nwell", -0.4, nwell_low, cell_width + 0.4, nwell_high)

    # tracks and stubs
    track_y = {}
    for name, ch in channels.items():
        assignment, count = tracks[name]
        for net, index in assignment.items():
            track_y[(name, net)] = ch.y0 + CHANNEL_MARGIN + TRACK_PITCH * index + TRACK / 2
        for net, rail_y in ch.rails.items():
            track_y[(name, net)] = rail_y
        for net, (low, high) in spans[name].items():
            if net in ch.rails:
                continue
            yt = track_y[(name, net)]
            drawing.rect("metal1", low - 0.16, yt - TRACK / 2, high + 0.16, yt + TRACK / 2)
        for net, x, pad, via in placed[name]:
            yt = track_y[(name, net)]
            device, term, local_y = pad
            gx, gy = device.to_global(x - device.origin[0], local_y)
            if via:
                drawing.rect("metal1", x - 0.16, gy - 0.13, x + 0.16, gy + 0.13)
                drawing.via1(x, gy)
            drawing.rect("metal2", x - STUB / 2, min(gy, yt) - 0.16, x + STUB / 2, max(gy, yt) + 0.16)
            drawing.via1(x, yt)

    # crit's spine in the left margin, from the NMOS row's bus to the switch row's, through crit's track in C1
    levels = []
    for row, run in buses.items():
        _, y_bus = run[0].to_global(0.0, run[0].drain_y)
        x_end = run[-1].origin[0] + run[-1].d_bar[1]
        drawing.rect("metal2", spine_x - STUB / 2, y_bus - 0.13, x_end, y_bus + 0.13)
        levels.append(y_bus)
    crit_y = track_y[("C1", "crit")]
    levels.append(crit_y)
    drawing.rect("metal2", spine_x - STUB / 2, min(levels) - 0.13, spine_x + STUB / 2, max(levels) + 0.13)
    drawing.via1(spine_x, crit_y)

    # drops from the bank
    pad_y = bank_y0 - 1.4 - 0.91
    for bit, x in drops.items():
        yt = track_y[("C4", f"x{bit}")]
        drawing.rect("metal2", x - STUB / 2, yt - 0.16, x + STUB / 2, pad_y)
        drawing.rect("metal2", x - 0.2, pad_y - 0.2, x + 0.2, pad_y + 0.2)
        drawing.via1(x, yt)

    # feedthroughs
    for net, low, high, xf in feeds:
        y_low, y_high = track_y[(low, net)], track_y[(high, net)]
        drawing.rect("metal2", xf - STUB / 2, y_low - 0.16, xf + STUB / 2, y_high + 0.16)
        drawing.via1(xf, y_low)
        drawing.via1(xf, y_high)

    # bank, its bottom plate to vss down the left margin
    sheet = draw_bank_mirrored(drawing, bank_right, bank_y0)
    vss_y = track_y[("C0", "vss")]
    top_y = bank_y0 - 0.31
    drawing.rect("metal2", vss_feed_x - STUB / 2, vss_y - 0.16, vss_feed_x + STUB / 2, top_y)
    drawing.rect("metal2", vss_feed_x - 0.2, top_y - 0.2, vss_feed_x + 0.2, top_y + 0.2)
    drawing.via1(vss_feed_x, vss_y)
    drawing.rect("via2", vss_feed_x - 0.14, top_y - 0.14, vss_feed_x + 0.14, top_y + 0.14)

    # reset wire: out down the right margin to three met3 passes below the vss rail
    out_y = track_y[("C1", "out")]
    pass_y = [reset_bottom + 0.4 + k * (RESET_WIDTH + RESET_SPACE) for k in range(RESET_PASSES)]
    top_pass = pass_y[-1]
    drawing.rect("metal2", out_feed_x - STUB / 2, top_pass, out_feed_x + STUB / 2, out_y + 0.16)
    drawing.rect("metal2", out_feed_x - 0.2, top_pass - 0.2, out_feed_x + 0.2, top_pass + 0.2)
    drawing.via1(out_feed_x, out_y)
    drawing.rect("via2", out_feed_x - 0.14, top_pass - 0.14, out_feed_x + 0.14, top_pass + 0.14)
    drawing.rect("metal3", out_feed_x - 0.2, top_pass - 0.2, out_feed_x + 0.2, top_pass + 0.2)
    ends = (0.4, cell_width - 0.4)
    for k, yk in enumerate(reversed(pass_y)):
        x_from = out_feed_x if k == 0 else ends[(k + 1) % 2]
        x_to = ends[k % 2]
        half = RESET_WIDTH / 2
        drawing.rect("metal3", min(x_from, x_to) - half, yk - half, max(x_from, x_to) + half, yk + half)
        if k + 1 < RESET_PASSES:
            y_next = list(reversed(pass_y))[k + 1]
            drawing.rect("metal3", x_to - half, y_next - half, x_to + half, yk + half)

    # port labels on their tracks
    label_at = {"in": ("C1", 0.3), "out": ("C1", cell_width - 0.3), "reset": ("C1", cell_width - 0.3)}
    for net in ports:
        if net in label_at:
            name, xl = label_at[net]
            drawing.label(net, "metal1", xl, track_y[(name, net)])
            continue
        if net == "vss":
            drawing.label(net, "metal1", 0.3, vss_y)
            continue
        if net == "vdd":
            drawing.label(net, "metal1", 0.3, track_y[("C2", "vdd")])
            continue
        for name in order:
            if net in spans[name] and (name, net) in track_y:
                low, high = spans[name][net]
                drawing.label(net, "metal1", (low + high) / 2 if low == high else low, track_y[(name, net)])
                break
        else:
            raise LayoutError(f"port {net} reaches no track")

    # inner nets get plain labels, so that the extraction names them
    inner = sorted({net for name in order for net in spans[name]} - set(ports))
    for net in inner:
        name = next(name for name in order if net in spans[name] and (name, net) in track_y)
        drawing.label(net, "metal1", spans[name][net][0], track_y[(name, net)])

    tcl = ["drc off", f"load {CELL} -force"] + drawing.tcl()
    for net, layer, x, y in drawing.labels:
        tcl.append(f"box {x - 0.05:.3f}um {y - 0.05:.3f}um {x + 0.05:.3f}um {y + 0.05:.3f}um")
        tcl.append(f"label {net} c {layer}")
        if net in ports:
            tcl.append(f"port make {ports.index(net) + 1}")
    return {"tcl": tcl, "width": cell_width, "height": cell_height, "devices": devices, "sheet": sheet}


def choose_side(row, net):
    """Side of a source or drain stub: +1 the gate side, -1 the bar side."""
    bank = {f"x{bit}" for bit in range(6)}
    bar_nets = {"nmos": {"vss", "foot", "tune"}, "pmos": {"vdd", "rp"} | bank, "switch": bank}
    return -1 if net in bar_nets[row] else +1


def draw_rail(drawing, tap, contact, rail, width):
    y0, y1 = rail
    drawing.rect(tap, 0.0, y0, width, y1)
    drawing.rect(contact, 0.2, y0 + 0.165, width - 0.2, y1 - 0.165)
    drawing.rect("locali", 0.0, y0 + 0.085, width, y1 - 0.085)
    drawing.rect("viali", 0.2, y0 + 0.165, width - 0.2, y1 - 0.165)
    drawing.rect("metal1", 0.0, y0, width, y1)


def bank_drops(x0):
    """x of each bit's connection below the bank."""
    col = lambda c: x0 + c * MIM_PITCH[0] + MIM[0] / 2
    return {5: col(1.5), 4: col(4.5), 3: col(6), 2: col(7) - 0.4, 1: col(6) + MIM_PITCH[0] / 2,
            0: col(7) + MIM_PITCH[0] / 2}


def draw_bank_mirrored(drawing, right, bottom):
    """The bank mirrored left to right, its local origin at (right, bottom); returns the sheet's rectangle."""
    local = Drawing()
    x1, y1, x2, y2 = draw_bank(local, 0.0, 0.0, bank_drops(0.0))
    for layer, a1, b1, a2, b2 in local.rects:
        drawing.rect(layer, right - a2, bottom + b1, right - a1, bottom + b2)
    return (right - x2, bottom + y1, right - x1, bottom + y2)


def draw_bank(drawing, x0, y0, drops):
    """MIM units on one met3 bottom plate, top plates joined per bit on met4 and taken down at the drops."""
    # The 1.5 um margin at the far side holds the via to vss once the bank is mirrored.
    (width, height), (pitch_x, pitch_y) = MIM, MIM_PITCH
    sheet = (x0 - 0.5, y0 - 0.5, x0 + 8 * pitch_x - MIM_SPACE + 1.5, y0 + MIM_ROWS * pitch_y - MIM_SPACE + 0.5)
    drawing.rect("metal3", *sheet)
    for bit, places in MIM_PLACES.items():
        for c, r in places:
            x, y = x0 + c * pitch_x, y0 + r * pitch_y
            drawing.rect("mimcap", x, y, x + width, y + height)
            drawing.rect("mimcapcontact", x + 0.2, y + 0.2, x + width - 0.2, y + height - 0.2)
            drawing.rect("metal4", x + 0.15, y + 0.15, x + width - 0.15, y + height - 0.15)
        columns = sorted({c for c, _ in places})
        rows = sorted({r for _, r in places})
        xa, xb = x0 + columns[0] * pitch_x + 0.15, x0 + columns[-1] * pitch_x + width - 0.15
        ya, yb = y0 + rows[0] * pitch_y + 0.15, y0 + rows[-1] * pitch_y + height - 0.15
        for c in columns:
            drawing.rect("metal4", x0 + c * pitch_x + 0.15, ya, x0 + c * pitch_x + width - 0.15, yb)
        drawing.rect("metal4", xa, ya, xb, ya + height - 0.3)

        # drop to a met3 island 1.4 um below the units, via3 above, via2 below
        xd = drops[bit]
        island_top = y0 - 1.4
        if rows[0] > 0:
            # a bit above the bottom row runs down beside the column
            drawing.rect("metal4", xd - 0.2, island_top - 0.5, xd + 0.2, ya + 0.5)
            near = xa if xd < xa else xb
            drawing.rect("metal4", min(xd - 0.2, near), ya, max(xd + 0.2, near), ya + 0.5)
        else:
            drawing.rect("metal4", xd - 0.2, island_top - 0.5, xd + 0.2, ya + 0.3)
        drawing.rect("metal3", xd - 0.3, island_top - 1.2, xd + 0.3, island_top)
        drawing.rect("via3", xd - 0.16, island_top - 0.46, xd + 0.16, island_top - 0.14)
        drawing.rect("via2", xd - 0.14, island_top - 1.05 + 0.0, xd + 0.14, island_top - 0.77)
    return sheet


def run_magic(tcl, out):
    """Draw in Magic, then DRC, extraction and GDS."""
    # Magic would load an earlier drawing of the cell and paint over it.
    for old in [out / f"{CELL}.mag", out / f"{CELL}.ext", out / "drc.txt"]:
        old.unlink(missing_ok=True)
    script = out / "run_magic.tcl"
    script.write_text("\n".join([
        f"cd {out}",
        f"source {tcl}",
        "select top cell",
        f"save {CELL}",
        "drc on",
        "drc style drc(full)",
        "drc check",
        "drc catchup",
        "set count [drc listall count total]",
        f"set f [open {out / 'drc.txt'} w]",
        "puts $f \"count $count\"",
        "foreach {why boxes} [drc listall why] { puts $f \"$why: [llength $boxes]\"; foreach b [lrange $boxes 0 3] {puts $f \"  $b\"} }",
        "close $f",
        "extract do local",
        "extract no resistance",
        "extract all",
        "ext2spice lvs",
        f"ext2spice -o {out / (CELL + '_lvs.spice')}",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        "ext2spice merge none",
        f"ext2spice -o {out / (CELL + '_pex.spice')}",
        f"gds write {out / (CELL + '.gds')}",
        "quit -noprompt",
    ]) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=out, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)
    (out / "magic.log").write_text(result.stdout + result.stderr)
    drc = out / "drc.txt"
    if result.returncode != 0 or not drc.is_file():
        raise LayoutError(f"magic failed, see {out / 'magic.log'}")
    report = drc.read_text()
    match = re.match(r"count (\d+)", report)
    if not match:
        raise LayoutError(f"unreadable DRC report {drc}")
    print(f"drc_errors = {match.group(1)}")
    if int(match.group(1)):
        print(report.strip())
        raise LayoutError("the drawn gate has DRC errors")
    for name in (f"{CELL}_lvs.spice", f"{CELL}_pex.spice", f"{CELL}.gds"):
        if not (out / name).is_file():
            raise LayoutError(f"magic wrote no {out / name}")


def run_klayout(out):
    """The kit's KLayout deck on the GDS that Magic wrote, front and back end and grid."""
    deck = PDK / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    report = out / "klayout_drc.xml"
    report.unlink(missing_ok=True)
    result = subprocess.run(["klayout", "-b", "-rd", f"input={out / (CELL + '.gds')}", "-rd", f"top_cell={CELL}",
                             "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true",
                             "-rd", "offgrid=true", "-rd", "thr=1", "-r", str(deck)],
                            capture_output=True, text=True, timeout=900)
    (out / "klayout_drc.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.is_file() or "<categories>" not in report.read_text():
        raise LayoutError(f"the KLayout deck did not run, see {out / 'klayout_drc.log'}")
    errors = report.read_text().count("<item>")
    print(f"klayout_drc_errors = {errors}")
    if errors:
        raise LayoutError(f"the drawn gate has {errors} errors in the kit's KLayout deck, see {report}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
