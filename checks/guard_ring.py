# Guard ring check of the pass switches: $PYTHON_EXE checks/guard_ring.py COUNTS LAYOUT.gds ...

import os
import sys
import tkinter

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# sky130 GDS layers
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "hvi": (75, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
DEVICE_CLASSES = {"n": "NFET_G5", "p": "PFET_G5"}


class CheckError(Exception):
    pass


def read_expected(counts_path):
    """The switch table, read by the sizing tool's own Tcl reader."""
    tcl = tkinter.Tcl()
    try:
        tcl.call("source", os.path.join(ROOT, "sizer", "counts.tcl"))
        table = tcl.call("counts::expected", counts_path)
    except tkinter.TclError as problem:
        raise CheckError(str(problem))

    def pairs(text):
        items = tcl.splitlist(text)
        return dict(zip(items[0::2], items[1::2]))

    switches = []
    for name, body in pairs(table).items():
        switch = pairs(body)
        switch["name"] = name
        switch["fingers"] = int(switch["fingers"])
        rings = []
        for ring_text in tcl.splitlist(switch["rings"]):
            ring = pairs(ring_text)
            ring["layers"] = list(tcl.splitlist(ring["layers"]))
            rings.append(ring)
        switch["rings"] = rings
        switches.append(switch)
    return switches


def load_cell(paths, cell_name):
    """The named cell, flattened, from exactly one of the layout files."""
    found = []
    for path in paths:
        if not os.path.isfile(path):
            raise CheckError(f"no layout file {path}")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as problem:
            raise CheckError(f"{path} cannot be read: {problem}")
        if layout.has_cell(cell_name):
            found.append((path, layout))
    if not found:
        raise CheckError(f"no layout holds cell {cell_name}")
    if len(found) > 1:
        raise CheckError(f"cell {cell_name} is in more than one layout: {', '.join(p for p, _ in found)}")
    path, layout = found[0]
    cell = layout.cell(cell_name)
    cell.flatten(-1, True)
    return layout, cell


class Extraction:
    """Nets and thick-oxide devices of one flattened cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.netlist_view = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n = self.netlist_view
        layer = {name: l2n.make_layer(layout.layer(*number), name) for name, number in DRAWN.items()}
        texts = {name: l2n.make_text_layer(layout.layer(*number), name + "_label")
                 for name, number in LABELS.items()}

        # derived layers
        gate = layer["poly"] & layer["diff"]
        thick_gate = gate & layer["hvi"]
        derived = {
            "ngate": thick_gate - layer["nwell"],
            "pgate": thick_gate & layer["nwell"],
            "thin_gate": gate - layer["hvi"],
            "nsd": (layer["diff"] & layer["nsdm"]) - gate,
            "psd": (layer["diff"] & layer["psdm"]) - gate,
            "ntap": layer["tap"] & layer["nsdm"],
            "ptap": layer["tap"] & layer["psdm"],
        }
        for name, region in derived.items():
            l2n.register(region, name)
        layer.update(derived)
        self.layer = layer

        # devices: thin-oxide gates are extracted apart so that none counts as a finger
        for kind, gate_name, diffusion in (("n", "ngate", "nsd"), ("p", "pgate", "psd")):
            l2n.extract_devices(db.DeviceExtractorMOS3Transistor(DEVICE_CLASSES[kind]),
                                {"SD": layer[diffusion], "G": layer[gate_name], "P": layer["poly"]})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("THIN"),
                            {"SD": layer["diff"] - gate, "G": layer["thin_gate"], "P": layer["poly"]})

        # connectivity
        for name in ("nsd", "psd", "ntap", "ptap", "poly"):
            l2n.connect(layer[name], layer["licon"])
        l2n.connect(layer["licon"], layer["li"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layer[lower], layer[upper])
        l2n.connect(layer["nwell"], layer["ntap"])
        for name in ["nwell", "nsd", "psd", "ntap", "ptap", "poly", "licon"] + STACK:
            l2n.connect(layer[name])
        for name, text in texts.items():
            l2n.connect(layer[name], text)
        l2n.extract_netlist()

        circuits = list(l2n.netlist().each_circuit())
        if len(circuits) != 1:
            raise CheckError(f"the flattened layout gave {len(circuits)} circuits, not one")
        self.circuit = circuits[0]

    def fingers(self, switch):
        """How many fingers the switch has, and their gate and diffusion shapes."""
        wanted_class = DEVICE_CLASSES[switch["kind"]]
        wanted_sides = sorted([switch["drain"], switch["source"]])
        found = set()
        for device in self.circuit.each_device():
            sides = sorted(device.net_for_terminal(index).name or "" for index in (0, 2))
            gate = device.net_for_terminal(1).name or ""
            if device.device_class().name == wanted_class and sides == wanted_sides and gate == switch["gate"]:
                found.add(device.id())

        shapes = db.Region()
        for net_name in set(wanted_sides + [switch["gate"]]):
            net = self.circuit.net_by_name(net_name)
            for terminal in net.each_terminal() if net is not None else []:
                if terminal.device().id() in found:
                    for region in self.netlist_view.shapes_of_terminal(terminal).values():
                        shapes += region
        return len(found), shapes.merged()

    def net_name(self, layer_name, polygon):
        point = inner_point(polygon)
        net = self.netlist_view.probe_net(self.layer[layer_name], point)
        if net is None:
            return ""
        return net.name or ""


def inner_point(polygon):
    """A point inside the polygon: the vertex mean of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def hull_of(polygon):
    return db.Region(polygon).hulls()


def notch(polygon, dbu):
    """Where the outer contour first leaves its bounding box, in um, or None when it never does."""
    hull = hull_of(polygon)
    box = hull.bbox()
    missing = db.Region(box) - hull
    if missing.is_empty():
        return None
    mouth = missing & (db.Region(box) - db.Region(box.enlarged(-1, -1)))
    where = (mouth if not mouth.is_empty() else missing).bbox().center()
    return (where.x * dbu, where.y * dbu)


def find_ring(extraction, layer_name, target):
    """The smallest closed shape of the layer whose holes hold the target, or why none is."""
    dbu = extraction.layout.dbu
    candidates = []
    open_near = None
    for polygon in extraction.layer[layer_name].merged().each():
        if not polygon.bbox().overlaps(target.bbox()):
            continue
        holes = db.Region(polygon).holes()
        if (target - holes).is_empty():
            candidates.append((hull_of(polygon).area(), polygon))
        elif open_near is None:
            center = polygon.bbox().center()
            open_near = notch(polygon, dbu) or (center.x * dbu, center.y * dbu)
    if open_near is not None:
        return None, "open near (%.3f, %.3f) um in %s" % (*open_near, layer_name)
    if not candidates:
        return None, "missing, no %s shape encloses what it must" % layer_name
    polygon = min(candidates, key=lambda candidate: candidate[0])[1]
    gap = notch(polygon, dbu)
    if gap is not None:
        return None, "open near (%.3f, %.3f) um in %s" % (*gap, layer_name)
    return polygon, None


def check_switch(extraction, switch):
    """Lines to print and whether the switch passed."""
    name = switch["name"]
    lines = []
    passed = True

    count, fingers = extraction.fingers(switch)
    lines.append(f"{name}: {count} of {switch['fingers']} fingers found in {switch['cell']}")
    if count != switch["fingers"]:
        passed = False
    if count == 0:
        lines.append(f"{name}: no finger, so no ring is judged")
        return lines, False

    # each ring must enclose the last ring found, or the fingers
    target = fingers
    for ring in switch["rings"]:
        found = db.Region()
        for layer_name in ring["layers"]:
            polygon, problem = find_ring(extraction, layer_name, target)
            if problem is None:
                net = extraction.net_name(layer_name, polygon)
                if net != ring["net"]:
                    problem = "%s on %s, not %s" % (layer_name, net or "an unlabelled net", ring["net"])
            if problem is not None:
                lines.append(f"{name} {ring['name']}: {problem}")
                passed = False
                continue
            found += hull_of(polygon)
            lines.append(f"{name} {ring['name']}: {layer_name} closed, on {net}")
        if not found.is_empty():
            target = found
    return lines, passed


def main(arguments):
    if len(arguments) < 2:
        print("usage: guard_ring.py COUNTS LAYOUT.gds ...", file=sys.stderr)
        return 2
    counts_path, layout_paths = arguments[0], arguments[1:]
    passed = True
    try:
        switches = read_expected(counts_path)
        for switch in switches:
            layout, cell = load_cell(layout_paths, switch["cell"])
            lines, switch_passed = check_switch(Extraction(layout, cell), switch)
            for line in lines:
                print(line)
            passed = passed and switch_passed
    except CheckError as problem:
        print(f"guard rings: {problem}")
        passed = False
    print("guard rings: " + ("PASS" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
