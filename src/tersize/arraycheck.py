"""Layout check of the source matrix: guard ring, dummy ring, slot grid and segment centroids."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from statistics import fmean

import klayout.db as db

from tersize.magic import LayoutError, read_top

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LINKS = [
    ("source_drain", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
    ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
    ("met3", "via3"), ("via3", "met4"),
]
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
RING_LAYERS = ("tap", "li1", "met1")

# centroid limit in slot pitches, for segments of LIMITED_UNITS units or more
OFFSET_LIMIT = 0.1
LIMITED_UNITS = 4
MARGIN_UM = 1.0


@dataclass
class Device:
    gate: db.DBox
    x: float
    y: float
    nets: dict[str, str]
    row: int = -1
    column: int = -1

    @property
    def place(self) -> str:
        return f"row {self.row} column {self.column}"


@dataclass
class Segment:
    name: str
    units: int
    dx: float
    dy: float
    dx_pitch: float
    dy_pitch: float


@dataclass
class Report:
    cell: str = ""
    failures: list[str] = field(default_factory=list)
    segments: list[Segment] = field(default_factory=list)
    rows: int = 0
    columns: int = 0
    pitch: tuple[float, float] = (0.0, 0.0)
    center: tuple[float, float] = (0.0, 0.0)
    spares: int = 0

    @property
    def passed(self) -> bool:
        return not self.failures


def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    gate = layers["poly"] & layers["diff"]
    layers["source_drain"] = layers["diff"] - gate

    # the gate terminal goes on poly, so the poly contacts reach it
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"),
                        {"SD": layers["source_drain"], "G": gate, "tG": layers["poly"]})

    for lower, upper in LINKS:
        l2n.connect(layers[lower])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[upper])
    for name, pair in LABELS.items():
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(*pair), f"{name}_label"))

    # a device cell with no wire to the top cell is otherwise left out of the netlist
    l2n.include_floating_subcircuits = True
    l2n.extract_netlist()
    return l2n, layers


def gather_devices(l2n, layers, circuit, dbu):
    internal = l2n.internal_layout()
    poly = l2n.layer_of(layers["poly"])
    gates = {}
    devices = []
    for device in circuit.each_device():
        # the gate shape of the abstract sits on poly, relative to the device transformation
        index = device.device_abstract.cell_index()
        if index not in gates:
            gates[index] = db.Region(internal.cell(index).begin_shapes_rec(poly)).bbox().to_dtype(dbu)
        nets = {terminal.name: device.net_for_terminal(terminal.id()).expanded_name()
                for terminal in device.device_class().terminal_definitions()}
        gate = device.trans * gates[index]
        devices.append(Device(gate, gate.center().x, gate.center().y, nets))
    return devices


def enclosing(shapes, box):
    return db.Region([polygon for polygon in shapes.each() if box.inside(polygon.bbox())])


def ring_failures(layout, top, devices, ground_shapes, ground):
    failures = []
    matrix = db.Region([device.gate.to_itype(layout.dbu) for device in devices]).bbox()
    shapes = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged() for name in RING_LAYERS}

    # The ground straps merge with the ring on met1 and cut its inside into pockets, so a gap beside
    # the outermost strap would not reach a gate. We take the whole hole of the tap ring as its inside.
    inside = db.Region(matrix)
    for polygon in enclosing(shapes["tap"], matrix).each():
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))

    margin = round(MARGIN_UM / layout.dbu)
    for name in RING_LAYERS:
        frame = (shapes[name].bbox() + matrix).enlarged(margin, margin)
        space = db.Region(frame) - shapes[name]
        border = db.Region(frame) - db.Region(frame.enlarged(-margin // 2, -margin // 2))
        outside = space.interacting(border)
        if not (outside & inside).is_empty():
            failures.append(f"guard ring open on {name}")

        ring = enclosing(shapes[name], matrix)
        if ring.is_empty():
            failures.append(f"no guard ring on {name}")
        elif not (ring - ground_shapes[name]).is_empty():
            failures.append(f"guard ring on {name} is not on {ground}")
    return failures


def spans_to_groups(spans):
    """Indexes of spans whose extents overlap, as groups from low to high."""
    groups = []
    reach = None
    for index in sorted(range(len(spans)), key=lambda index: spans[index]):
        start, end = spans[index]
        if groups and start < reach:
            groups[-1].append(index)
            reach = max(reach, end)
        else:
            groups.append([index])
            reach = end
    return groups


def place(devices, report):
    rows = spans_to_groups([(device.gate.bottom, device.gate.top) for device in devices])
    columns = spans_to_groups([(device.gate.left, device.gate.right) for device in devices])
    for number, group in enumerate(rows):
        for index in group:
            devices[index].row = number
    for number, group in enumerate(columns):
        for index in group:
            devices[index].column = number
    report.rows, report.columns = len(rows), len(columns)
    if len(rows) < 3 or len(columns) < 3:
        raise LayoutError(f"{len(rows)} rows and {len(columns)} columns of devices leave no interior inside a ring")

    # center and pitch from the ring rows and columns, so that a moved unit does not move them
    first_x, last_x = (fmean(devices[index].x for index in columns[number]) for number in (0, -1))
    first_y, last_y = (fmean(devices[index].y for index in rows[number]) for number in (0, -1))
    report.pitch = ((last_x - first_x) / (len(columns) - 1), (last_y - first_y) / (len(rows) - 1))
    report.center = ((first_x + last_x) / 2, (first_y + last_y) / 2)


def slot_failures(devices, report, ground):
    failures = []
    slots = {}
    for device in devices:
        slots.setdefault((device.row, device.column), []).append(device)
    for row in range(report.rows):
        for column in range(report.columns):
            ring = row in (0, report.rows - 1) or column in (0, report.columns - 1)
            count = len(slots.get((row, column), []))
            if count == 0:
                failures.append(f"missing {'dummy' if ring else 'device'} at row {row} column {column}")
            elif count > 1:
                failures.append(f"{count} devices at row {row} column {column}")
            if not ring:
                continue
            for device in slots.get((row, column), []):
                for terminal, net in device.nets.items():
                    if net != ground:
                        failures.append(f"ring device at {device.place} has {terminal} on {net}, not {ground}")
    return failures


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def unit_failures(devices, report, ground, named):
    failures = []
    units = {}
    biases = set()
    for device in devices:
        if device.row in (0, report.rows - 1) or device.column in (0, report.columns - 1):
            continue
        if device.nets["G"] == ground:
            off = [terminal for terminal, net in device.nets.items() if net != ground]
            if off:
                failures.append(f"spare dummy at {device.place} has {' and '.join(off)} off {ground}")
            report.spares += 1
            continue

        biases.add(device.nets["G"])
        drains = [net for terminal, net in device.nets.items() if terminal != "G" and net != ground]
        if len(drains) != 1:
            how = "neither S nor D" if drains else "both S and D"
            failures.append(f"unit at {device.place} has {how} on {ground}")
            continue
        if drains[0] not in named:
            failures.append(f"unit at {device.place} drives {drains[0]}, which carries no label")
            continue
        units.setdefault(drains[0], []).append(device)

    if len(biases) > 1:
        failures.append(f"unit gates sit on {len(biases)} nets: {', '.join(sorted(biases))}")

    (pitch_x, pitch_y), (center_x, center_y) = report.pitch, report.center
    for name, members in units.items():
        dx = fmean(device.x for device in members) - center_x
        dy = fmean(device.y for device in members) - center_y
        segment = Segment(name, len(members), dx, dy, dx / pitch_x, dy / pitch_y)
        report.segments.append(segment)
        if segment.units < LIMITED_UNITS:
            continue
        for axis, offset in (("x", segment.dx_pitch), ("y", segment.dy_pitch)):
            if abs(offset) > OFFSET_LIMIT:
                failures.append(f"segment {name} ({segment.units} units) sits {offset:+.4f} {axis}-pitch "
                                f"off the matrix center, more than {OFFSET_LIMIT}")
    report.segments.sort(key=lambda segment: (-segment.units, natural(segment.name)))
    return failures


def labelled(circuit, label):
    # a net with several labels is named by all of them, joined with commas
    return next((net for net in circuit.each_net() if label in net.name.split(",")), None)


def label_failures(circuit):
    failures = []
    counts = Counter()
    for net in circuit.each_net():
        if "," in net.name:
            failures.append(f"one net carries the labels {net.name}")
        counts.update(set(net.name.split(",")) - {""})
    for label, count in sorted(counts.items()):
        if count > 1:
            failures.append(f"label {label} sits on {count} separate nets")
    return failures


def check(gds_path, cell=None, ground="vss") -> Report:
    report = Report(cell=cell or "")
    try:
        layout, top = read_top(gds_path, cell)
        report.cell = top.name
        l2n, layers = extract(layout, top)
        netlist = l2n.netlist()
        circuit = netlist.circuit_by_name(top.name)
        ground_net = labelled(circuit, ground) if circuit is not None else None
        if ground_net is None:
            raise LayoutError(f"no net labelled {ground} in {top.name}")
        ground_shapes = {name: l2n.shapes_of_net(ground_net, layers[name], True) for name in RING_LAYERS}

        netlist.flatten()
        circuit = netlist.circuit_by_name(top.name)
        ground_name = labelled(circuit, ground).name
        report.failures += label_failures(circuit)
        devices = gather_devices(l2n, layers, circuit, layout.dbu)
        if not devices:
            raise LayoutError(f"no devices found in {top.name}")

        report.failures += ring_failures(layout, top, devices, ground_shapes, ground_name)
        place(devices, report)
        report.failures += slot_failures(devices, report, ground_name)
        named = {net.name for net in circuit.each_net() if net.name}
        report.failures += unit_failures(devices, report, ground_name, named)
    except LayoutError as error:
        report.failures.append(str(error))
    return report


def number(value: float, digits: int) -> str:
    # round first so that a tiny negative offset prints as 0, not -0
    return f"{round(value, digits) + 0.0:.{digits}f}"


def print_report(report: Report):
    if report.rows:
        pitch_x, pitch_y = report.pitch
        print(f"arraycheck: {report.cell}, {report.rows} rows by {report.columns} columns from the lower left, "
              f"pitch {pitch_x:.3f} um by {pitch_y:.3f} um, spare dummies: {report.spares}")
    if report.segments:
        print(f"{'segment':<10}{'units':>6}{'dx um':>10}{'dy um':>10}{'dx pitch':>10}{'dy pitch':>10}")
    for segment in report.segments:
        print(f"{segment.name:<10}{segment.units:>6}{number(segment.dx, 3):>10}{number(segment.dy, 3):>10}"
              f"{number(segment.dx_pitch, 4):>10}{number(segment.dy_pitch, 4):>10}")
    for segment in report.segments:
        if segment.units <= 2:
            noun = "unit" if segment.units == 1 else "units"
            print(f"arraycheck: {segment.name} ({segment.units} {noun}, not limited) sits at "
                  f"dx {number(segment.dx, 3)} um ({number(segment.dx_pitch, 4)} pitch), "
                  f"dy {number(segment.dy, 3)} um ({number(segment.dy_pitch, 4)} pitch)")
    for failure in report.failures:
        print(f"arraycheck: fail: {failure}")
    if report.passed:
        print("arraycheck: pass")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tersize.arraycheck",
                                     description="Checks the source matrix of a DAC layout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--ground", default="vss", help="label of the ground net (default: vss)")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.cell, args.ground)
    except Exception as error:
        print(f"arraycheck: fail: {type(error).__name__}: {error}")
        return 1
    print_report(report)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
