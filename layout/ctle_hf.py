# ctle_hf layout

import math
import os
import re
import sys

import klayout.db as db

# Netlist, cell and output, each replaceable with klayout's -rd NAME=VALUE
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = globals().get("netlist") or os.path.join(ROOT, "blocks", "ctle_hf.sp")
CELL = globals().get("cell") or "ctle_hf"
GDS = globals().get("gds") or os.path.join(ROOT, "build", "layout", "ctle_hf.gds")

# Floorplan bands, bottom to top, each with its row kinds in stacking order. A device joins
# the first band whose pattern matches its flattened instance name and that holds its kind.
# Devices that match no band go to bands of their own at the top, and the run lists them.
# The high-pass couplers sit between the gm rows, because every femtofarad on their outputs
# costs boost.
BANDS = [
    ("loop", r"x(ref|rep|rsrc|rr[np]|rsnk|cc$|drv|lim|bal|cbal|knee|sh[ncp]$|det|clp)", "nmos pmos rppd cmim"),
    ("cmfb", r"x(bdiode|btail|ea|cm|ccomp|shct\.)", "nmos pmos rppd cmim"),
    ("switch drive", r"xcode\d+\.x(dc|hf)[np][np]$", "nmos pmos"),
    ("drive", r"x(src|on|sh(dp|dn|ref)\.)", "nmos pmos rppd cmim"),
    ("gm nmos", r"x(f|load|corr|code\d+\.x(hf|dc))\.|xld[sk][pn]", "nmos"),
    ("hf coupling", r"x(c2|rb)", "rppd cmim"),
    ("gm pmos", r"x(f|load|corr|code\d+\.x(hf|dc))\.|x(ld[sk]|rf|rs)[pn]", "pmos rppd"),
    ("input", r"x(calinv|tg|sh[pn][pn]$|sw|sq|c1|rh|well)", "rppd cmim nmos pmos"),
]
CORE = {"gm nmos", "gm pmos"}
OUTPUTS = {"outp", "outn"}
ROW_WIDTH = 125.0

# Output rows may run this long, so that none is split. A gm gate's contact and stub sit
# GATE_REACH further left, away from the source stub beside them.
CORE_WIDTH = 215.0
GATE_REACH = 0.6

TAP_EVERY = 10.0
RES_PIECE = 20.0
STRAP_SPAN = 8.0
WIDE_NETS = {"vdd", "vss"}

# The stage's outputs, gm gate nets and coupler inputs set its peaking, so their tracks sit
# nearest the devices (outputs first) with wide spacing, and their trunks keep a free column
# on each side.
QUIET_NETS = [r"out[pn]$", r"[dk][pn][pn]$", r"q[pn]$"]

# Layers (layer, datatype)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
KIT_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim", "ddnwpsub": "well"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def fail(message):
    print(f"ctle_hf layout: {message}", file=sys.stderr)
    sys.exit(1)


# Netlist reading

def value(text, scope):
    expression = text.strip().strip("{}'\"")
    expression = re.sub(
        r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?![\w(])",
        lambda match: repr(float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)),
        expression, flags=re.IGNORECASE)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(scope, sqrt=math.sqrt, min=min, max=max)))
    except Exception as error:
        fail(f"cannot evaluate {text!r}: {error}")


def read_subckts(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = re.split(r"[$;]", raw.rstrip("\n"))[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            line = re.sub(r"\s*=\s*", "=", line)
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    subckts, current = {}, None
    for line in lines:
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            ports = [t.lower() for t in tokens[2:] if "=" not in t and t.lower() != "params:"]
            defaults = dict(t.lower().split("=", 1) for t in tokens[2:] if "=" in t)
            current = {"ports": ports, "defaults": defaults, "lines": []}
            subckts[tokens[1].lower()] = current
        elif key == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(tokens)
    return subckts


def flatten(subckts, name, nets, params, path, devices, loads):
    subckt = subckts[name]
    scope = {key: value(text, params) for key, text in subckt["defaults"].items()}
    scope.update(params)
    local = dict(zip(subckt["ports"], nets))
    for tokens in subckt["lines"]:
        instance = path + tokens[0].lower()
        if tokens[0].lower().startswith("cw_"):
            loads.append(instance)
            continue
        if not tokens[0].lower().startswith("x"):
            fail(f"{instance}: only kit devices and subcircuits can be drawn")
        positional = [t.lower() for t in tokens[1:] if "=" not in t]
        assigned = {k.lower(): v for k, v in (t.split("=", 1) for t in tokens[1:] if "=" in t)}
        model = positional[-1]
        pins = [local.get(t, path + t) for t in positional[:-1]]
        values = {key: value(text, scope) for key, text in assigned.items()}
        if model in KIT_MODELS:
            for copy in range(int(values.get("m", 1))):
                suffix = f"#{copy}" if copy else ""
                devices.append({"name": instance + suffix, "kind": KIT_MODELS[model], "pins": pins, "p": values})
        elif model in subckts:
            flatten(subckts, model, pins, values, instance + ".", devices, loads)
        else:
            fail(f"{instance}: unknown model {model}")


# Geometry helpers

def nm(micron):
    return int(round(micron * 200.0)) * 5


def um(metres):
    return f"{round(metres * 1e6, 4):g}u"


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Text(name, db.Trans(db.Point(nm(x), nm(y)))))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.shape().bbox().transformed(shape.trans()) for shape in cell.begin_shapes_rec(index)]


def microns(box):
    return box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0


class Library:
    """Wrapped kit devices: each PCell with its gate contact and via pads, cached by size."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"the kit's PCell {name} is missing (is KLAYOUT_PATH set?)")
        return cell

    def mos(self, kind, w, l, ng, reach=0.0):
        key = (kind, w, l, ng, reach)
        if key in self.cache:
            return self.cache[key]
        # Snap the finger to the kit's 5 nm grid, within LVS's 1 % of the schematic
        finger = round(w / ng * 2e8) / 2e8
        if abs(finger * ng / w - 1) > 0.008:
            fail(f"{kind} w={w * 1e6:g}u ng={ng}: {finger * 1e6:.3f} um fingers would be {abs(finger * ng / w - 1) * 100:.1f} % off,"
                 " so the width must go on the kit's 5 nm grid")
        if abs(finger * ng - w) > 1e-12:
            print(f"ctle_hf layout: {kind} w={w * 1e6:g}u ng={ng} drawn with {finger * 1e6:.3f} um fingers", flush=True)
        w = finger * ng
        device = self.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
        name = f"{kind}_w{w * 1e6:g}_l{l * 1e6:g}_ng{ng}{'_far' if reach else ''}".replace(".", "p")
        cell = self.layout.create_cell(name)
        canvas = Canvas(self.layout, cell)
        canvas.place(device, 0, 0)

        # Find stripes and gates
        active = db.Box()
        for box in shapes_of(self.layout, device, ACTIV):
            active += box
        stripes = sorted({(box.left + box.right) // 2: box for box in shapes_of(self.layout, device, METAL1)}.items())
        gates = sorted({(box.left, box.right): box for box in shapes_of(self.layout, device, GATPOLY)}.items())
        _, _, right, top = microns(active)
        terminals = []

        # Contact the stripes where the PCell left them bare
        # It draws no contacts for a finger under 0.3 um that is an odd multiple of 5 nm, so the
        # contacts go where it puts them for the next 10 nm width, in the 0.3 um head.
        bare = not shapes_of(self.layout, device, CONT)
        if bare:
            for x, _ in stripes:
                canvas.box(CONT, x / 1000.0 - 0.08, 0.07, x / 1000.0 + 0.08, 0.23)
                canvas.box(METAL1, x / 1000.0 - 0.08, 0.02, x / 1000.0 + 0.08, 0.28)

        # Tie gates to a poly bar and a contact above the first source
        bar = top + 0.10
        for (x0, x1), box in gates:
            canvas.box(GATPOLY, x0 / 1000.0, box.top / 1000.0 - 0.05, x1 / 1000.0, bar + 0.20)
        edge, pad = -0.46 - reach, -0.28 - reach
        canvas.box(GATPOLY, edge, bar, gates[-1][0][1] / 1000.0, bar + 0.20)
        centre = bar + 0.18
        canvas.box(GATPOLY, edge, centre - 0.18, -0.10, centre + 0.18)
        canvas.square(CONT, pad, centre, 0.08)
        canvas.box(METAL1, pad - 0.15, centre - 0.15, pad + 0.15, centre + 0.55)
        canvas.square(VIA1, pad, centre + 0.40, 0.095)
        terminals.append(("g", pad, centre + 0.40, None))

        # Widen every source and drain stripe for a via at either end, the upper one low enough
        # to clear the gate contact. The router puts the via at one of them.
        for index, (x, box) in enumerate(stripes):
            xc = x / 1000.0
            high = (0.28 if bare else min(box.top / 1000.0, top)) - 0.30
            low = (0.02 if bare else box.bottom / 1000.0) + 0.05
            canvas.box(METAL1, xc - 0.105, min(low - 0.29, high - 0.24), xc + 0.105, high + 0.30)
            terminals.append(("s" if index % 2 == 0 else "d", xc, high, low))
        wrapped = {"cell": cell, "terminals": terminals, "left": edge, "right": right,
                   "bottom": -0.35, "top": centre + 0.60, "kind": kind}
        self.cache[key] = wrapped
        return wrapped

    def tap(self, kind):
        if kind in self.cache:
            return self.cache[kind]
        device = self.pcell(kind, {"w": "1u", "l": "1u"})
        cell = self.layout.create_cell(kind + "_tie")
        canvas = Canvas(self.layout, cell)
        canvas.place(device, 0, 0)
        canvas.square(VIA1, 0.5, 0.5, 0.095)
        wrapped = {"cell": cell, "terminals": [("t", 0.5, 0.5, None)], "left": -0.25, "right": 1.25,
                   "bottom": -0.25, "top": 1.25, "kind": kind}
        self.cache[kind] = wrapped
        return wrapped

    def resistor(self, w, l):
        key = ("rppd", w, l)
        if key in self.cache:
            return self.cache[key]
        # Pieces in series sum to l exactly, because LVS compares the merged length. Each extra
        # pair of heads adds the model's contact resistance (about 140 ohm), under 1 % at 20 um.
        total = round(l * 1e6 / 0.005) * 0.005
        count = max(1, math.ceil(total / RES_PIECE - 1e-9))
        piece = round(total / count / 0.005) * 0.005
        lengths = [piece] * (count - 1) + [round((total - piece * (count - 1)) / 0.005) * 0.005]
        name = f"rppd_w{w * 1e6:g}_l{l * 1e6:g}".replace(".", "p")
        cell = self.layout.create_cell(name)
        canvas = Canvas(self.layout, cell)
        pitch = 1.4
        for index, length in enumerate(lengths):
            canvas.place(self.pcell("rppd", {"w": um(w), "l": f"{length:g}u", "b": "0"}), index * pitch, 0)

        # Join the pieces in series, alternating top and bottom heads
        for index in range(count - 1):
            x0, x1 = index * pitch + 0.02, (index + 1) * pitch + 0.48
            if index % 2 == 0:
                top = min(lengths[index], lengths[index + 1])
                canvas.box(METAL1, x0, top + 0.13, x1, top + 0.43)
                high = max(lengths[index], lengths[index + 1])
                if high > top:
                    longer = index if lengths[index] > top else index + 1
                    canvas.box(METAL1, longer * pitch + 0.02, top + 0.13, longer * pitch + 0.48, high + 0.43)
            else:
                canvas.box(METAL1, x0, -0.43, x1, -0.13)

        # Turn the first head left, and a last bottom head right, for the end terminals
        canvas.box(METAL1, -0.60, -0.43, 0.48, -0.13)
        canvas.square(VIA1, -0.45, -0.28, 0.095)
        terminals = [("a", -0.45, -0.28, None)]
        last = (count - 1) * pitch
        if count % 2 == 1:
            canvas.box(METAL1, last + 0.02, lengths[-1] + 0.13, last + 0.48, lengths[-1] + 0.43)
            canvas.square(VIA1, last + 0.25, lengths[-1] + 0.28, 0.095)
            terminals.append(("b", last + 0.25, lengths[-1] + 0.28, None))
        else:
            canvas.box(METAL1, last + 0.02, -0.43, last + 1.10, -0.13)
            canvas.square(VIA1, last + 0.95, -0.28, 0.095)
            terminals.append(("b", last + 0.95, -0.28, None))
        wrapped = {"cell": cell, "terminals": terminals, "left": -0.65, "right": last + 1.15,
                   "bottom": -0.65, "top": max(lengths) + 0.65, "kind": "rppd"}
        self.cache[key] = wrapped
        return wrapped

    def flipped(self, wrapped):
        key = ("flipped", wrapped["cell"].name)
        if key in self.cache:
            return self.cache[key]
        span = wrapped["top"] + wrapped["bottom"]
        cell = self.layout.create_cell(wrapped["cell"].name + "_flip")
        cell.insert(db.CellInstArray(wrapped["cell"].cell_index(), db.Trans(db.Trans.M0, 0, nm(span))))
        terminals = [(name, x, round(span - y, 3), None) for name, x, y, _ in wrapped["terminals"]]
        flipped = dict(wrapped, cell=cell, terminals=terminals)
        self.cache[key] = flipped
        return flipped

    def capacitor(self, w, l):
        key = ("cmim", w, l)
        if key in self.cache:
            return self.cache[key]
        device = self.pcell("cmim", {"w": um(w), "l": um(l)})
        name = f"cmim_w{w * 1e6:g}_l{l * 1e6:g}".replace(".", "p")
        cell = self.layout.create_cell(name)
        canvas = Canvas(self.layout, cell)
        canvas.place(device, 0, 0)
        width = w * 1e6

        # Bring the bottom plate out on a Metal5 tab and down to Metal4
        canvas.box(METAL5, -0.6, -1.6, 0.2, -0.4)
        canvas.square(VIA4, -0.2, -1.3, 0.095)

        # Bring the top plate out on a TopMetal1 tab, through a Metal5 island, down to Metal4
        xc = max(width - 1.7, width / 2)
        canvas.box(TOPMETAL1, xc - 0.82, -3.8, xc + 0.82, 1.0)
        canvas.box(METAL5, xc - 0.52, -3.6, xc + 0.52, -1.6)
        canvas.square(TOPVIA1, xc, -2.2, 0.21)
        canvas.square(VIA4, xc, -3.2, 0.095)
        wrapped = {"cell": cell, "terminals": [("top", xc, -3.2, None), ("bottom", -0.2, -1.3, None)],
                   "left": -0.6, "right": width + 0.6, "bottom": -3.8, "top": l * 1e6 + 0.6, "kind": "cmim"}
        self.cache[key] = wrapped
        return wrapped


# Floorplan

def band_of(device):
    for name, pattern, stack in BANDS:
        if re.match(pattern, device["name"]) and device["kind"] in stack.split():
            return name
    return device["kind"] if device["kind"] in ("rppd", "cmim") else "other"


def pins_of(device, wrapped):
    pins = device["pins"]
    if device["kind"] in ("nmos", "pmos"):
        if len(pins) != 4:
            fail(f"{device['name']}: a MOSFET needs four nodes")
        if device["kind"] == "nmos" and pins[3] != "vss":
            fail(f"{device['name']}: bulk on {pins[3]}, but every nmos sits in the substrate (vss)")
        roles = {"d": pins[0], "g": pins[1], "s": pins[2]}
    elif device["kind"] == "rppd":
        if len(pins) == 3 and pins[2] != "vss":
            fail(f"{device['name']}: rppd body on {pins[2]}, not the substrate (vss)")
        roles = {"a": pins[0], "b": pins[1]}
    else:
        roles = {"top": pins[0], "bottom": pins[1]}
    return [(roles[role], x, y, down) for role, x, y, down in wrapped["terminals"]]


def build_rows(devices, library):
    order = [name for name, _, _ in BANDS] + ["other", "rppd", "cmim"]
    kinds = {name: stack.split() for name, _, stack in BANDS}
    grouped = {name: [] for name in order}
    wells = {d["pins"][3] for d in devices if d["kind"] == "pmos"}
    for device in devices:
        if device["kind"] == "well":
            if device["pins"][0] not in wells or device["pins"][1] != "vss":
                fail(f"{device['name']}: a well diode must sit under a pmos well and face the substrate (vss)")
            continue
        grouped[band_of(device)].append(device)
    loose = [d["name"] for band in ("other", "rppd", "cmim") for d in grouped[band]]
    if loose:
        print(f"ctle_hf layout: {len(loose)} devices match no band: {' '.join(loose)}", flush=True)
    rows = []
    for band in order:
        for kind in kinds.get(band, ("nmos", "pmos", "rppd", "cmim")):
            members = [d for d in grouped[band] if d["kind"] == kind]
            for part in split_outputs(kind, members) if band in CORE else [members]:
                if part:
                    rows.extend(fill_rows(band, kind, part, library))
    return rows


# Give each output's drains a row of their own, with the tails on the outside
def split_outputs(kind, members):
    def side(device):
        ends = device["pins"][:2] if kind == "rppd" else device["pins"][:1]
        return "outp" if "outp" in ends else "outn" if "outn" in ends else "rest"

    parts = {name: [d for d in members if side(d) == name] for name in ("outp", "outn", "rest")}
    if kind == "rppd":
        return [parts["outp"] + parts["outn"] + parts["rest"]]
    order = ("rest", "outp", "outn") if kind == "nmos" else ("outn", "outp", "rest")
    return [parts[name] for name in order]


def fill_rows(band, kind, members, library):
    rows = []
    tap = {"nmos": "ptap1", "pmos": "ntap1", "rppd": "ptap1"}.get(kind)

    def new_row():
        row = {"band": band, "kind": kind, "items": [], "right": 0.0, "wells": []}
        rows.append(row)
        return row

    def add(row, wrapped, device, gap):
        x = row["right"] - wrapped["left"] + (gap if row["items"] else 0.0)
        row["items"].append((x, wrapped, device))
        row["right"] = x + wrapped["right"]

    row, since_tap, body = new_row(), None, None
    for device in members:
        p = device["p"]
        if kind in ("nmos", "pmos"):
            wrapped = library.mos(kind, p["w"], p["l"], int(p.get("ng", 1)), GATE_REACH if band in CORE else 0.0)
        elif kind == "rppd":
            wrapped = library.resistor(p["w"], p["l"])

            # Turn a resistor over when its quieter end would otherwise face away from the channel
            ends = dict(zip(("a", "b"), device["pins"]))
            low = sum(quiet(ends[name]) for name, _, y, _ in wrapped["terminals"] if y < 0)
            high = sum(quiet(ends[name]) for name, _, y, _ in wrapped["terminals"] if y > 0)
            if low > high:
                wrapped = library.flipped(wrapped)
        else:
            wrapped = library.capacitor(p["w"], p["l"])
        size = wrapped["right"] - wrapped["left"]
        if row["items"] and row["right"] + size > (CORE_WIDTH if band in CORE else ROW_WIDTH):
            row, since_tap = new_row(), None
        gap = 1.6 if kind == "cmim" else 0.3

        # Start a new well where a pmos body leaves vdd, and tie each well to its body net
        net = device["pins"][3] if kind == "pmos" else "vss"
        if kind == "pmos" and (not row["wells"] or net != body):
            if row["wells"]:
                gap, since_tap = 3.0, None
            row["wells"].append([row["right"] + (gap if row["items"] else 0.0) - 0.5, 0.0, net])
        body = net
        if tap and (since_tap is None or row["right"] - since_tap > TAP_EVERY):
            add(row, library.tap(tap), {"tap": net}, gap)
            since_tap, gap = row["right"], 0.3
        add(row, wrapped, device, gap)
        if row["wells"]:
            row["wells"][-1][1] = row["right"] + 0.4
    return rows


# Routing
#
# Each device row has a channel of Metal3 tracks above it, reached by Metal2 stubs. Capacitor rows
# reach down to the channel below them on Metal4, so no trunk has to pass under a plate. A net in
# more than one channel gets a Metal4 trunk in a free column near its terminals, and the supplies
# get wide trunks on the left edge. A short source or drain net local to one row is strapped on
# Metal2 under the row instead, which keeps it out of the channel beside the outputs.

POWER_TRUNKS = {"vss": -1.6, "vdd": -3.2}
COLUMN = 0.6


def terminals_of(row):
    found = []
    for (x, wrapped, device), lift in zip(row["items"], row["lift"]):
        if "tap" in device:
            pins = [(device["tap"], tx, ty, down) for _, tx, ty, down in wrapped["terminals"]]
        else:
            pins = pins_of(device, wrapped)
        found.extend((net, x + tx, ty + lift, None if down is None else down + lift) for net, tx, ty, down in pins)
    return found


def quiet(net):
    return any(re.match(pattern, net) for pattern in QUIET_NETS)


def rank(net):
    for index, pattern in enumerate(QUIET_NETS):
        if re.match(pattern, net):
            return index
    return len(QUIET_NETS)


def track_width(net):
    return 0.6 if net in WIDE_NETS else 0.2


def plan_trunks(rows, channels, ports):
    occupied = {}
    for index, row in enumerate(rows):
        if row["kind"] == "cmim":
            for _, tx, _, _ in row["terminals"]:
                for column in range(math.floor(tx / COLUMN) - 1, math.ceil(tx / COLUMN) + 2):
                    if abs(column * COLUMN - tx) < COLUMN:
                        occupied.setdefault(column, []).append((row["gap"], row["gap"]))
    trunks = {}
    for net in POWER_TRUNKS:
        if net in channels:
            trunks[net] = POWER_TRUNKS[net]
    wanted = [net for net in channels if net not in trunks and (len(channels[net]) > 1 or net in ports)]
    for net in sorted(wanted, key=lambda n: (not quiet(n), min(channels[n]) - max(channels[n]), n)):
        spans = {}
        for row in rows:
            for n, tx, _, _ in row["terminals"]:
                if n == net:
                    low, high = spans.get(row["gap"], (tx, tx))
                    spans[row["gap"]] = (min(low, tx), max(high, tx))
        xs = sorted(tx for pair in spans.values() for tx in pair)
        middle = xs[len(xs) // 2] / COLUMN

        # Try columns in order of the track length they add, so that no channel's track is
        # pulled across the block towards the terminals of another channel
        def added(column):
            x = column * COLUMN
            return sum(max(0.0, low - x, x - high) for low, high in spans.values())

        low, high = min(channels[net]), max(channels[net])
        reach = 1 if quiet(net) else 0
        columns = range(reach, math.ceil(xs[-1] / COLUMN) + 2000)
        for column in sorted(columns, key=lambda c: (round(added(c), 3), abs(c - middle), c)):
            near = range(column - reach, column + reach + 1)
            if all(high < a or low > b for c in near for a, b in occupied.get(c, [])):
                for c in near:
                    occupied.setdefault(c, []).append((low, high))
                trunks[net] = column * COLUMN
                break
        else:
            fail(f"no free trunk column for {net}")
    return trunks


def plan_straps(rows, ports):
    seen = {}
    for index, row in enumerate(rows):
        for net, _, _, _ in row["terminals"]:
            seen.setdefault(net, set()).add(index)
    for row in rows:
        spans, barred = {}, set()
        for net, tx, _, down in row["terminals"]:
            if down is None or net in ports or len(seen[net]) > 1:
                barred.add(net)
            low, high = spans.get(net, (tx, tx))
            spans[net] = (min(low, tx), max(high, tx))
        row["straps"], row["anchors"], end = {}, [], -1e9

        # Strap every output drain of an output row, and leave one terminal near the middle
        # to reach the channel. The strap runs under the row, away from the source stubs. The
        # kept terminal must have room for both of its vias on one stripe.
        if row["band"] in CORE and row["kind"] in ("nmos", "pmos"):
            for net in sorted(OUTPUTS & set(spans)):
                found = sorted(t for t in row["terminals"] if t[0] == net)
                tall = [t for t in found if t[2] - t[3] > 0.5]
                if tall and all(t[3] is not None for t in found):
                    row["straps"][net] = spans[net]
                    middle = found[len(found) // 2][1]
                    row["anchors"].append(min(tall, key=lambda t: (abs(t[1] - middle), t[1])))
            if row["straps"]:
                continue
        for net in sorted(set(spans) - barred, key=lambda n: (spans[n][0], n)):
            low, high = spans[net]
            if high - low <= STRAP_SPAN and low > end + 0.8:
                row["straps"][net] = (low, high)
                end = high


def route(canvas, rows, ports):
    gaps = {}
    for index, row in enumerate(rows):

        # Align transistor rows at the top, so that every stub to the channel is short
        top = max(wrapped["top"] for _, wrapped, _ in row["items"])
        transistors = row["kind"] in ("nmos", "pmos")
        row["lift"] = [top - wrapped["top"] if transistors else 0.0 for _, wrapped, _ in row["items"]]
        row["terminals"] = terminals_of(row)
        row["gap"] = index - 1 if row["kind"] == "cmim" else index
        gaps.setdefault(row["gap"], []).append(index)
    plan_straps(rows, ports)
    for row in rows:
        row["strapped"] = [t for t in row["terminals"] if t[0] in row["straps"]]
        row["terminals"] = [t for t in row["terminals"] if t[0] not in row["straps"]] + row["anchors"]
    channels = {}
    for row in rows:
        for net, _, _, _ in row["terminals"]:
            channels.setdefault(net, set()).add(row["gap"])
    trunks = plan_trunks(rows, channels, ports)

    # Stack rows and channels from the bottom
    y = 0.0
    tracks = {}
    lengths = {}
    for gap in range(-1, len(rows)):
        if gap >= 0:
            row = rows[gap]

            # Strap local source and drain nets on Metal2 under the row
            if row["straps"]:
                lane = y + 0.4
                y += 0.9
            bottom = min(lift + wrapped["bottom"] for (_, wrapped, _), lift in zip(row["items"], row["lift"]))
            row["y"] = y - bottom
            for net, (low, high) in row["straps"].items():
                canvas.box(METAL2, low - 0.1, lane - 0.1, high + 0.1, lane + 0.1)
                lengths.setdefault(net, [0.0, 0.0, 0.0])[1] += high - low
            for net, tx, _, down in row["strapped"]:
                canvas.box(METAL2, tx - 0.1, lane - 0.1, tx + 0.1, row["y"] + down + 0.145)
                canvas.square(VIA1, tx, row["y"] + down, 0.095)
                lengths[net][0] += row["y"] + down - lane
            y = row["y"] + max(lift + wrapped["top"] for (_, wrapped, _), lift in zip(row["items"], row["lift"]))
            for (x, wrapped, _), lift in zip(row["items"], row["lift"]):
                canvas.place(wrapped["cell"], x, row["y"] + lift)
            for low, high, _ in row["wells"]:
                canvas.box(NWELL, low, row["y"] + bottom - 0.1, high, y - 0.05)
        members = gaps.get(gap, [])
        if not members:
            y += 0.8
            continue

        # Pack the channel's nets into tracks, left edge first
        spans = {}
        for index in members:
            for net, tx, _, _ in rows[index]["terminals"]:
                low, high = spans.get(net, (tx, tx))
                spans[net] = (min(low, tx), max(high, tx))
        for net in spans:
            if net in trunks:
                spans[net] = (min(spans[net][0], trunks[net]), max(spans[net][1], trunks[net]))
            if spans[net][1] - spans[net][0] < 0.6:
                spans[net] = (spans[net][0], spans[net][0] + 0.6)
        lanes = []
        for net in sorted(spans, key=lambda n: (rank(n), n not in WIDE_NETS, spans[n][0], n)):
            low, high = spans[net]
            for lane in lanes:
                if (lane["width"], lane["quiet"]) == (track_width(net), quiet(net)) and lane["end"] + 0.9 < low:
                    lane["nets"].append(net)
                    lane["end"] = high
                    break
            else:
                lanes.append({"width": track_width(net), "quiet": quiet(net), "nets": [net], "end": high})
        level = y + (2.0 if rows[members[-1]]["kind"] == "cmim" and len(members) == 1 else 0.6)
        for number, lane in enumerate(lanes):
            centre = level + lane["width"] / 2
            for net in lane["nets"]:
                low, high = spans[net]
                tracks[gap, net] = (centre, low)
                canvas.box(METAL3, low - 0.145, centre - lane["width"] / 2, high + 0.145, centre + lane["width"] / 2)
                lengths.setdefault(net, [0.0, 0.0, 0.0])[1] += high - low
            following = lanes[number + 1] if number + 1 < len(lanes) else lane
            level += lane["width"] + (1.0 if lane["quiet"] or following["quiet"] else 0.3)
        y = level + 0.5
        if rows[members[-1]]["kind"] == "cmim":
            y += 4.2
    for row in rows:
        stub, via = (METAL4, VIA3) if row["kind"] == "cmim" else (METAL2, VIA2)
        for net, tx, ty, down in row["terminals"]:
            level = tracks[row["gap"], net][0]
            canvas.box(stub, tx - 0.1, min(level, row["y"] + ty) - 0.145, tx + 0.1, max(level, row["y"] + ty) + 0.145)
            lengths[net][0] += abs(level - row["y"] - ty)
            canvas.square(via, tx, level, 0.095)
            if down is not None:
                canvas.square(VIA1, tx, row["y"] + ty, 0.095)

    # Draw the trunks
    for net, tx in trunks.items():
        levels = [tracks[gap, net][0] for gap in sorted(channels[net])]
        width = 1.0 if net in WIDE_NETS else 0.2
        canvas.box(METAL4, tx - width / 2, min(levels) - 0.5, tx + width / 2, max(levels) + 0.5)
        lengths[net][2] += max(levels) - min(levels)
        for level in levels:
            canvas.square(VIA3, tx, level, 0.095)
    return trunks, tracks, channels, lengths


def label(canvas, ports, trunks, tracks, channels):
    for port in ports:
        if port not in channels:
            fail(f"port {port} reaches no device")
        y, x = tracks[min(channels[port]), port]
        layer = METAL3
        if port in trunks:
            x, layer = trunks[port], METAL4
        canvas.box((layer[0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        canvas.text((layer[0], 2), port, x, y)
        canvas.text((layer[0], 25), port, x, y)


def main():
    subckts = read_subckts(NETLIST)
    if CELL not in subckts:
        fail(f"{NETLIST} has no subcircuit {CELL}")
    devices, loads = [], []
    ports = subckts[CELL]["ports"]
    flatten(subckts, CELL, ports, {}, "", devices, loads)
    counts = {kind: sum(d["kind"] == kind for d in devices) for kind in ("nmos", "pmos", "rppd", "cmim", "well")}
    print(f"ctle_hf layout: {len(devices)} devices {counts}, {len(loads)} wire loads left out", flush=True)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)
    library = Library(layout)
    rows = build_rows(devices, library)
    print(f"ctle_hf layout: {len(rows)} rows: " + ", ".join(f"{r['band']}/{r['kind']}" for r in rows), flush=True)
    trunks, tracks, channels, lengths = route(canvas, rows, ports)
    label(canvas, ports, trunks, tracks, channels)
    longest = sorted(lengths, key=lambda n: (-sum(lengths[n]), n))
    for net in longest[:8] + sorted(n for n in longest[8:] if quiet(n)):
        stubs, runs, trunk = lengths[net]
        print(f"ctle_hf layout: {net} {stubs + runs + trunk:.0f} um of wire"
              f" ({stubs:.0f} stubs, {runs:.0f} tracks, {trunk:.0f} trunk)", flush=True)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(GDS, options)
    box = top.bbox()
    print(f"ctle_hf layout: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, {len(trunks)} trunks, wrote {GDS}", flush=True)


main()
