"""Stick compiler: draws a cell from its stick diagram on the row template with klayout.db."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import rules as rule_table
from . import template as tp
from .stick import EMPTY, SHARED, SUPPLIES, StickError, grid_nm, read

POSITION = r"([cs])(\d+)([+-]\d+(?:\.\d+)?)?"
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclass
class Shape:
    layer: tuple
    box: db.Box
    net: str
    line: int


# SCHEMATIC SIZES

def metres(text):
    match = re.fullmatch(r"'?([0-9.eE+-]+?)([fpnum]?)'?", text.strip())
    if not match:
        raise ValueError(text)
    return float(match[1]) * PREFIX[match[2]]


def sizes(path, cell):
    """{instance: (width nm, length nm)} of the subcircuit's MOS devices."""
    joined = re.sub(r"\n\+", " ", Path(path).read_text())
    inside, found = False, {}
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
        elif words[0].upper() == ".ENDS":
            inside = False
        elif inside and words[0][0] in "xXmM":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" in params and "l" in params:
                found[words[0][1:]] = (round(metres(params["w"]) * 1e9), round(metres(params["l"]) * 1e9))
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell} with sized devices")
    return found


# GEOMETRY

class Drawing:
    def __init__(self, stick, rules, devices):
        self.stick, self.rules, self.devices = stick, rules, devices
        self.shapes = []
        self.width = stick.sites * tp.SITE
        self.n_bottom, self.p_top = tp.device_rows(rules)
        self.length = {}
        for side, row in stick.rows.items():
            for gate in row.gates:
                if gate and gate.instance not in devices:
                    stick.fail(gate.line, f"instance {gate.instance} is not in the schematic")
                if gate:
                    self.length[gate.instance] = devices[gate.instance][1]
                    self.fits(side, gate)
        longest = max(self.length.values())
        self.pitch = rules.nm("gate_pitch") + longest - rules.nm("Gat.a")
        span = (stick.columns - 1) * self.pitch
        self.x1 = (self.width - span) // 2 // 5 * 5
        reach = longest // 2 + rules.nm("diffusion_past_gate") + (rules.nm("Act.b") + 9) // 10 * 5
        if self.x1 - reach < 0:
            needed = (span + 2 * reach) / 1000
            stick.fail(stick.lines["sites"], f"{stick.sites} sites are too narrow, the columns need {needed:g} um")

    def fits(self, side, gate):
        """A device must leave its row's wells and implants their rule distances."""
        rules, width = self.rules, self.devices[gate.instance][0]
        if side == "n":
            limit = min(tp.NWELL_BOTTOM - rules.nm("NW.d"), tp.PSD_BOTTOM - rules.nm("pSD.j")) - self.n_bottom
        else:
            limit = self.p_top - max(tp.NWELL_BOTTOM + rules.nm("NW.c"), tp.PSD_BOTTOM + rules.nm("pSD.c"))
        if width > limit:
            self.stick.fail(gate.line, f"{gate.instance} is {width / 1000:g} um wide, the {side} row holds {limit / 1000:g} um")
        if width < rules.nm("Act.a"):
            self.stick.fail(gate.line, f"{gate.instance} is narrower than Act.a")

    def add(self, layer, box, net, line):
        self.shapes.append(Shape(layer, box, net, line))

    def column_x(self, column):
        return self.x1 + (column - 1) * self.pitch

    def slot_x(self, index):
        return self.x1 + (index - 1) * self.pitch + self.pitch // 2

    def band(self, side, width):
        if side == "n":
            return self.n_bottom, self.n_bottom + width
        return self.p_top - width, self.p_top

    def gate_width(self, gate):
        return self.devices[gate.instance][0]

    # TEMPLATE

    def template(self):
        width, height = self.width, tp.HEIGHT
        line = self.stick.lines["cell"]
        for net, y in (("VSS", 0), ("VDD", height)):
            for layer in (tp.METAL1, tp.METAL1_PIN):
                self.add(layer, db.Box(0, y - tp.RAIL_HALF, width, y + tp.RAIL_HALF), net, line)
            self.add(tp.ACTIV, db.Box(0, y - tp.TAP_HALF, width, y + tp.TAP_HALF), net, line)
            half = self.rules.nm("Cnt.a") // 2
            for x in range(tp.SITE // 2, width, tp.SITE):
                self.add(tp.CONT, db.Box(x - half, y - half, x + half, y + half), net, line)
        overhang = tp.IMPLANT_OVERHANG
        self.add(tp.PSD, db.Box(-overhang, -tp.TAP_PSD_HALF, width + overhang, tp.TAP_PSD_HALF), "VSS", line)
        self.add(tp.PSD, db.Box(-overhang, tp.PSD_BOTTOM, width + overhang, tp.PSD_TOP), "", line)
        self.add(tp.NWELL, db.Box(-tp.NWELL_OVERHANG, tp.NWELL_BOTTOM, width + tp.NWELL_OVERHANG, tp.NWELL_TOP), "VDD", line)
        self.add(tp.BOUNDARY, db.Box(0, 0, width, height), "", line)

    # DEVICES

    def diffusion(self):
        rules = self.rules
        contact, enclosure, space = rules.nm("Cnt.a"), rules.nm("Cnt.c"), rules.nm("Cnt.b")
        self.straps = {}
        for side, row in self.stick.rows.items():
            for column, gate in enumerate(row.gates, 1):
                if gate:
                    x, half = self.column_x(column), self.length[gate.instance] // 2
                    low, high = self.band(side, self.gate_width(gate))
                    self.add(tp.ACTIV, db.Box(x - half, low, x + half, high), "", gate.line)
            for index, slot in enumerate(row.slots):
                line = row.slot_lines[index]
                left = row.gates[index - 1] if index >= 1 else None
                right = row.gates[index] if index < len(row.gates) else None
                if slot == EMPTY:
                    continue
                if left and right:
                    x0 = self.column_x(index) + self.length[left.instance] // 2
                    x1 = self.column_x(index + 1) - self.length[right.instance] // 2
                    widths = self.gate_width(left), self.gate_width(right)
                    low, high = self.band(side, min(widths))
                    self.add(tp.ACTIV, db.Box(x0, low, x1, high), "", line)
                    if widths[0] != widths[1]:
                        step = rules.nm("diffusion_step")
                        low, high = self.band(side, max(widths))
                        if widths[0] < widths[1]:
                            self.add(tp.ACTIV, db.Box(x0 + step, low, x1, high), "", line)
                        else:
                            self.add(tp.ACTIV, db.Box(x0, low, x1 - step, high), "", line)
                    x, contacts_height = (x0 + x1) // 2, min(widths)
                else:
                    gate = left or right
                    half = self.length[gate.instance] // 2
                    reach = rules.nm("diffusion_past_gate")
                    edge = self.column_x(index) + half if left else self.column_x(index + 1) - half
                    x0, x1 = (edge, edge + reach) if left else (edge - reach, edge)
                    low, high = self.band(side, self.gate_width(gate))
                    self.add(tp.ACTIV, db.Box(x0, low, x1, high), "", line)
                    x = edge + rules.nm("contact_to_gate") if left else edge - rules.nm("contact_to_gate")
                    contacts_height = self.gate_width(gate)
                if slot == SHARED:
                    continue
                low, high = self.band(side, contacts_height)
                count = (high - low - 2 * enclosure + space) // (contact + space)
                if count < 1:
                    self.stick.fail(line, f"{side} slot {index} ({slot}) is too narrow for a contact")
                first = (low + high - count * contact - (count - 1) * space) // 2
                for number in range(count):
                    y = first + number * (contact + space)
                    self.add(tp.CONT, db.Box(x - contact // 2, y, x + contact // 2, y + contact), slot, line)
                end = rules.nm("m1_contact_end")
                top = first + count * contact + (count - 1) * space
                half = contact // 2 + end
                bottom, top = first - end, top + end
                # A short strap grows towards its rail until it has the least Metal1 area.
                least = -(-round(rules["M1.d"] * 1e6) // (2 * half))
                least = -(-least // 5) * 5
                if top - bottom < least:
                    if side == "n":
                        bottom = top - least
                    else:
                        top = bottom + least
                strap = db.Box(x - half, bottom, x + half, top)
                self.add(tp.METAL1, strap, slot, line)
                self.straps[(side, index)] = (slot, strap)
                if slot == SUPPLIES[side]:
                    rail = db.Box(strap.left, 0, strap.right, strap.top) if side == "n" else \
                        db.Box(strap.left, strap.bottom, strap.right, tp.HEIGHT)
                    self.add(tp.METAL1, rail, slot, line)

    def poly(self):
        rules, stick = self.rules, self.stick
        endcap, pad = rules.nm("poly_endcap"), rules.nm("poly_pad")
        self.gates = {}
        contacts = {(item.column, item.part): item for item in stick.contacts}
        for column in range(1, stick.columns + 1):
            x = self.column_x(column)
            for part, net in stick.parts(column).items():
                item = contacts[(column, part)]
                y = stick.tracks[item.track]
                sides = [part] if part else ["p", "n"]
                gates = [stick.gate(side, column) for side in sides]
                half = max(self.length[gate.instance] for gate in gates) // 2
                bottom, top = y - pad // 2, y + pad // 2
                for side, gate in zip(sides, gates):
                    low, high = self.band(side, self.gate_width(gate))
                    bottom, top = min(bottom, low - endcap), max(top, high + endcap)
                self.add(tp.GATPOLY, db.Box(x - half, bottom, x + half, top), net, gates[0].line)
                self.gate_contact(item, x, y, (column, part))

        # A column with no gate carries a poly line between its contacts, which joins their Metal1.
        for column, items in stick.jumpers().items():
            x, half = self.column_x(column), rules.nm("Gat.a") // 2
            heights = [stick.tracks[item.track] for item in items]
            self.add(tp.GATPOLY, db.Box(x - half, min(heights) - pad // 2, x + half, max(heights) + pad // 2),
                     items[0].net, items[0].line)
            for item in items:
                self.gate_contact(item, x, stick.tracks[item.track], (column, "", item.track))

    def gate_contact(self, item, x, y, key):
        rules = self.rules
        pad, contact = rules.nm("poly_pad"), rules.nm("Cnt.a")
        landing = contact // 2 + rules.nm("m1_contact_end")
        if item.shift:
            # Moved off the column, with an upright landing, to clear Metal1 in the slot on the other side.
            x += item.shift * (rules.nm("M1.a") + rules.nm("M1.b") - self.pitch // 2)
            box = db.Box(x - contact // 2, y - landing, x + contact // 2, y + landing)
        else:
            box = db.Box(x - landing, y - contact // 2, x + landing, y + contact // 2)
        self.add(tp.GATPOLY, db.Box(x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2), item.net, item.line)
        self.add(tp.CONT, db.Box(x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2), item.net, item.line)
        self.add(tp.METAL1, box, item.net, item.line)
        self.gates[key] = (item.net, x, y)
        self.gates[key[:2] + (item.track,)] = (item.net, x, y)

    # WIRES

    def point(self, element, line):
        """(net, x, lowest y, highest y) of a point element, or None for a track or a column."""
        stick = self.stick
        match = re.fullmatch(r"([pn])(\d+)", element)
        if match:
            key = (match[1], int(match[2]))
            if key not in self.straps:
                stick.fail(line, f"{element} is no contacted slot")
            net, strap = self.straps[key]
            inset = strap_inset(self.rules)
            return net, strap.center().x, strap.bottom + inset, strap.top - inset
        match = re.fullmatch(r"g(\d+)([pn]?)(?:@(t\d+))?", element)
        if match:
            key = (int(match[1]), match[2]) + ((match[3],) if match[3] else ())
            if key not in self.gates and key[0] in stick.jumpers() and not match[3]:
                stick.fail(line, f"{element} is a jumper with several contacts; name one, as in {element}@t2")
            if key not in self.gates:
                parts = stick.parts(key[0]) if 1 <= key[0] <= stick.columns else {}
                hint = f"; its parts are {', '.join(f'g{key[0]}{part}' for part in parts)}" if parts else ""
                stick.fail(line, f"{element} is no gate contact{hint}")
            net, x, y = self.gates[key]
            return net, x, y, y
        return None

    def waypoints(self, item):
        stick, points, start = self.stick, [], None
        for element in item.elements:
            found = self.point(element, item.line)
            if found:
                net, x, low, high = found
                if net != item.net:
                    stick.fail(item.line, f"{element} is net {net}, not {item.net}")
                if not points:
                    points.append([x, None])
                    start = (low, high)
                    continue
                if points[-1][1] is None and len(points) == 1 and points[0][0] == x:
                    points[0][1] = min(max((low + high) // 2, start[0]), start[1])
                self.settle(points, start, item)
                if points[-1][0] != x:
                    points.append([x, points[-1][1]])
                y = min(max(points[-1][1], low), high)
                if y != points[-1][1]:
                    points.append([x, y])
                continue
            if not points and not re.fullmatch(POSITION, element):
                stick.fail(item.line, f"{item.layer} {item.net} must start at a point or a column, not {element}")
            if element in stick.tracks:
                y = stick.tracks[element]
                if points[-1][1] is None:
                    points[-1][1] = y if start == (None, None) else min(max(y, start[0]), start[1])
                if points[-1][1] != y:
                    points.append([points[-1][0], y])
                continue
            match = re.fullmatch(POSITION, element)
            if not match:
                stick.fail(item.line, f"'{element}' is no point, track or column")
            number = int(match[2])
            if match[1] == "c" and not 1 <= number <= stick.columns or match[1] == "s" and not 0 <= number <= stick.columns:
                stick.fail(item.line, f"there is no {element}")
            x = self.column_x(number) if match[1] == "c" else self.slot_x(number)
            if match[3]:
                x += grid_nm(stick, match[3], item.line, f"{element}: offset")
            if not points:
                points.append([x, None])
                start = (None, None)
                continue
            if points[0][1] is None and start == (None, None):
                stick.fail(item.line, f"{item.layer} {item.net} needs a track before {element}")
            self.settle(points, start, item)
            if points[-1][0] != x:
                points.append([x, points[-1][1]])
        if len(points) == 1 and points[0][1] is None and start != (None, None):
            points[0][1] = start[0]
        self.settle(points, start, item)
        return [tuple(point) for point in points]

    def settle(self, points, start, item):
        if points and points[0][1] is None:
            if start == (None, None):
                self.stick.fail(item.line, f"{item.layer} {item.net} needs a track after its first column")
            if start[0] != start[1]:
                self.stick.fail(item.line, f"{item.layer} {item.net} must leave its slot towards a track")
            points[0][1] = start[0]

    def wires(self):
        rules = self.rules
        m1, m2 = rules.nm("M1.a"), rules.nm("Mn.a")
        via = rules.nm("V1.a")
        for item in self.stick.straps:
            points = self.waypoints(item)
            if item.layer == "via":
                if len(points) != 1:
                    self.stick.fail(item.line, "via takes one place")
                self.via(*points[0], item)
                continue
            if item.layer in ("m1", "pin"):
                layers = [tp.METAL1] + ([tp.METAL1_PIN] if item.layer == "pin" else [])
                boxes = segments(points, m1, m1 // 2)
                if len(points) == 1:
                    boxes = [self.landing_at(points[0], item)]
                for layer in layers:
                    for box in boxes:
                        self.add(layer, box, item.net, item.line)
                if item.layer == "pin":
                    self.labels.append((item.net, points[0]))
                continue
            if len(points) < 2:
                self.stick.fail(item.line, "m2 needs two ends")
            end = via // 2 + rules.nm("m2_via_end")
            for box in segments(points, m2, m2 // 2, end):
                self.add(tp.METAL2, box, item.net, item.line)
            for x, y in (points[0], points[-1]):
                self.via(x, y, item)

    def via(self, x, y, item):
        """Via1 with its Metal1 landing. A lone via statement also gets an upright Metal2 landing of its own."""
        rules = self.rules
        half = rules.nm("V1.a") // 2
        self.add(tp.VIA1, db.Box(x - half, y - half, x + half, y + half), item.net, item.line)
        self.add(tp.METAL1, self.via_landing(x, y), item.net, item.line)
        if item.layer == "via":
            side, end = half + rules.nm("m2_via_side"), half + rules.nm("m2_via_end")
            self.add(tp.METAL2, db.Box(x - max(side, rules.nm("Mn.a") // 2), y - end, x + max(side, rules.nm("Mn.a") // 2), y + end),
                     item.net, item.line)

    def landing_at(self, point, item):
        for shape in self.shapes:
            if shape.layer == tp.METAL1 and shape.box.contains(db.Point(*point)):
                return shape.box
        self.stick.fail(item.line, f"{item.layer} {item.net} has no Metal1 under its point")

    def via_landing(self, x, y):
        """Metal1 under a Via1: upright on a diffusion strap, else along the track."""
        via, side, end = self.rules.nm("V1.a") // 2, self.rules.nm("m1_via_side"), self.rules.nm("m1_via_end")
        upright = any(strap.contains(db.Point(x, y)) for _, strap in self.straps.values())
        if not upright:
            return db.Box(x - via - end, y - via - side, x + via + end, y + via + side)
        return db.Box(x - via - side, y - via - end, x + via + side, y + via + end)

    def draw(self):
        self.labels = []
        self.template()
        self.diffusion()
        self.poly()
        self.wires()
        return self


def strap_inset(rules):
    """Wires meet a diffusion strap no nearer its ends than the centre of its end contact."""
    return rules.nm("Cnt.a") // 2 + rules.nm("m1_contact_end")


def segments(points, width, half_cap, end_cap=None):
    """Boxes of a Manhattan path, each running half a width past its corners, and end_cap past the two ends."""
    half = width // 2
    boxes = []
    last = len(points) - 2
    for number, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        before = end_cap if end_cap is not None and number == 0 else half_cap
        after = end_cap if end_cap is not None and number == last else half_cap
        if y0 == y1:
            left, right = (x0 - before, x1 + after) if x0 <= x1 else (x1 - after, x0 + before)
            boxes.append(db.Box(left, y0 - half, right, y0 + half))
        else:
            low, high = (y0 - before, y1 + after) if y0 <= y1 else (y1 - after, y0 + before)
            boxes.append(db.Box(x0 - half, low, x0 + half, high))
    return boxes


# LEGALITY

def legalise(drawing):
    """Check the drawn shapes against the rules that routing in a stick can break; fail at the latest stick line involved."""
    rules, stick = drawing.rules, drawing.stick
    by_layer = {}
    for shape in drawing.shapes:
        by_layer.setdefault(shape.layer, []).append(shape)

    def region(shapes):
        result = db.Region()
        for shape in shapes:
            result.insert(shape.box)
        return result.merged()

    def lines_at(shapes, edge):
        box = edge.bbox().enlarged(1, 1)
        return sorted({shape.line for shape in shapes if shape.box.touches(box)})

    def report(rule, distance, pairs, shapes_a, shapes_b, what):
        for pair in pairs.each():
            lines = sorted(set(lines_at(shapes_a, pair.first)) | set(lines_at(shapes_b, pair.second)))
            gap = pair.distance() / 1000
            at = pair.bbox().center()
            place = f"at ({at.x / 1000:g}, {at.y / 1000:g})"
            also = f" (lines {', '.join(map(str, lines))})" if len(lines) > 1 else ""
            stick.fail(lines[-1] if lines else 0,
                       f"{what} {gap:g} um apart {place}, {rule} needs {distance / 1000:g}{also}")

    def overlap(shared, shapes, what):
        for polygon in shared.each():
            box = polygon.bbox()
            lines = sorted({shape.line for shape in shapes if shape.box.touches(box)})
            at = box.center()
            stick.fail(lines[-1], f"{what} overlap at ({at.x / 1000:g}, {at.y / 1000:g})"
                                  + (f" (lines {', '.join(map(str, lines))})" if len(lines) > 1 else ""))

    def spacing(layer, rule, name, what, same_net=True):
        shapes = by_layer.get(layer, [])
        distance = rules.nm(rule)
        nets = {}
        for shape in shapes:
            nets.setdefault(shape.net, []).append(shape)
        keys = sorted(nets)
        merged = {net: region(nets[net]) for net in keys}
        for number, net in enumerate(keys):
            if same_net:
                report(rule, distance, merged[net].space_check(distance), nets[net], nets[net], f"{name} of {net or 'one net'}")
            for other in keys[number + 1:]:
                # a separation check sees no edge pair where two nets overlap, so overlaps are looked for apart
                overlap(merged[net] & merged[other], nets[net] + nets[other], f"{name} of {net} and {other}")
                pairs = merged[net].separation_check(merged[other], distance)
                report(rule, distance, pairs, nets[net], nets[other], f"{name} of {net} and {other}")

    def width(layer, rule, name):
        shapes = by_layer.get(layer, [])
        distance = rules.nm(rule)
        nets = {}
        for shape in shapes:
            nets.setdefault(shape.net, []).append(shape)
        for net, own in nets.items():
            report(rule, distance, region(own).width_check(distance), own, own, f"{name} of {net} is")

    # Poly parts of one net are still separate shapes, so poly spacing ignores nets.
    poly = [Shape(shape.layer, shape.box, "", shape.line) for shape in by_layer.get(tp.GATPOLY, [])]
    by_layer["poly"] = poly
    spacing(tp.METAL1, "M1.b", "Metal1", "Metal1")
    width(tp.METAL1, "M1.a", "Metal1")
    spacing(tp.METAL2, "Mn.b", "Metal2", "Metal2")
    width(tp.METAL2, "Mn.a", "Metal2")
    spacing("poly", "Gat.b", "GatPoly", "GatPoly")
    spacing(tp.CONT, "Cnt.b", "Cont", "Cont")
    spacing(tp.VIA1, "V1.b", "Via1", "Via1")

    def area(layer, rule, name):
        shapes = by_layer.get(layer, [])
        least = round(rules[rule] * 1e6)
        for polygon in region(shapes).each():
            if polygon.area() < least:
                box = polygon.bbox()
                lines = sorted({shape.line for shape in shapes if shape.box.touches(box)})
                at = box.center()
                stick.fail(lines[-1], f"{name} island of {polygon.area() / 1e6:g} um2 at ({at.x / 1000:g}, {at.y / 1000:g}), "
                                     f"{rule} needs {rules[rule]:g}")

    area(tp.METAL1, "M1.d", "Metal1")
    area(tp.METAL2, "Mn.d", "Metal2")

    # Wide rails keep M1.e from every long parallel run.
    wide = [shape for shape in by_layer.get(tp.METAL1, []) if shape.net in SUPPLIES.values()
            and min(shape.box.width(), shape.box.height()) > 300]
    others = [shape for shape in by_layer.get(tp.METAL1, []) if shape.net not in SUPPLIES.values()]
    run = 1000
    pairs = region(wide).separation_check(region(others), rules.nm("M1.e"), False, db.Metrics.Projection,
                                          None, run + 1, None)
    report("M1.e", rules.nm("M1.e"), pairs, wide, others, "Metal1 rail and a long parallel wire")

    # Gate contacts keep Cnt.e from every diffusion.
    contacts = [Shape(shape.layer, shape.box, shape.net, shape.line) for shape in by_layer.get(tp.CONT, [])
                if shape.net and any(g.box.contains(shape.box.center()) for g in poly)]
    activ = by_layer.get(tp.ACTIV, [])
    pairs = region(contacts).separation_check(region(activ), rules.nm("Cnt.e"))
    report("Cnt.e", rules.nm("Cnt.e"), pairs, contacts, activ, "gate contact and diffusion")
    pairs = region(activ).space_check(rules.nm("Act.b"))
    report("Act.b", rules.nm("Act.b"), pairs, activ, activ, "diffusions")


# OUTPUT

def write(drawing, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.stick.name)
    for shape in drawing.shapes:
        top.shapes(layout.layer(*shape.layer)).insert(shape.box)
    label = layout.layer(*tp.METAL1_LABEL)
    for net, y in (("VSS", 0), ("VDD", tp.HEIGHT)):
        top.shapes(label).insert(db.Text(net, db.Trans(db.Point(drawing.width // 2, y))))
    for net, (x, y) in drawing.labels:
        top.shapes(label).insert(db.Text(net, db.Trans(db.Point(x, y))))
    for layer in (tp.METAL1, tp.METAL1_PIN, tp.METAL2, tp.GATPOLY, tp.ACTIV, tp.PSD, tp.NWELL):
        shapes = top.shapes(layout.layer(*layer))
        merged = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def compile_stick(stick_path, schematic, rules=None):
    stick = read(stick_path)
    rules = rules or rule_table.load()
    try:
        devices = sizes(schematic, stick.name)
    except (OSError, ValueError) as error:
        raise StickError(stick.path, stick.lines["cell"], f"cannot read sizes: {error}") from None
    drawing = Drawing(stick, rules, devices).draw()
    legalise(drawing)
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.draw")
    parser.add_argument("stick")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--gds", required=True)
    arguments = parser.parse_args(argv)
    try:
        drawing = compile_stick(arguments.stick, arguments.schematic)
    except (StickError, rule_table.RuleError) as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    write(drawing, arguments.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
