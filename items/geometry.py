import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from items import kit, netlist

LAYERS = ("activ", "gatpoly")
LAYER_LINE = re.compile(r"^\s*(\w+)_drw\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)
MATCHED = "Congratulations! Netlists match."
MATCH = db.NetlistCrossReference.Match
DIGITS = 6

# the kit's script runs on one core of those the caller may use, and with no time limit, so a loaded
# machine slows the LVS down instead of failing it
PINNED = (
    "import os, runpy, sys; os.sched_setaffinity(0, {min(os.sched_getaffinity(0))}); "
    "sys.argv = sys.argv[1:]; runpy.run_path(sys.argv[0], run_name='__main__')"
)


class GeometryError(RuntimeError):
    pass


def lvs_dir():
    return kit.kit_dir() / "libs.tech" / "klayout" / "tech" / "lvs"


def gate_layers(definitions=None):
    """Layer and datatype of Activ and GatPoly drawing, as the kit's LVS deck reads them."""
    path = definitions or lvs_dir() / "rule_decks" / "layers_definitions.lvs"
    try:
        text = path.read_text()
    except OSError as error:
        raise GeometryError(f"cannot read the LVS layer definitions: {error}") from None
    found = {}
    for name, layer, datatype in LAYER_LINE.findall(text):
        if name not in LAYERS:
            continue
        if found.setdefault(name, (int(layer), int(datatype))) != (int(layer), int(datatype)):
            raise GeometryError(f"{path} defines {name}_drw twice, differently")
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise GeometryError(f"{path} defines no {', '.join(name + '_drw' for name in missing)}")
    return found


# layout

def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"cannot read the layout {path}: {error}") from None
    return layout


def find_cell(layout, cell_name, path):
    cell = layout.cell(cell_name)
    if cell is None:
        raise GeometryError(f"{cell_name} is not a cell of {path}")
    return cell


def extract(layout, cell, path):
    single = db.Layout()
    single.dbu = layout.dbu
    single.create_cell(cell.name).copy_tree(cell)
    single.write(str(path))


def gate_areas(layout, cell, layers):
    """The GatPoly over Activ polygons of a cell, in database units."""
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*layers[name])
        if index is None:
            raise GeometryError(f"{cell.name} has no {name} shapes on {layers[name][0]}/{layers[name][1]}")
        regions[name] = db.Region(cell.begin_shapes_rec(index))
    gates = (regions["gatpoly"] & regions["activ"]).merged()
    if gates.is_empty():
        raise GeometryError(f"{cell.name} has no GatPoly over Activ")
    return gates


def centroid(polygon, dbu):
    """The area centroid of a polygon with its holes, in um."""
    loops = [(list(polygon.each_point_hull()), 1)]
    loops += [(list(polygon.each_point_hole(hole)), -1) for hole in range(polygon.holes())]
    total = x = y = 0
    for points, sign in loops:
        area = moment_x = moment_y = 0
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            area += cross
            moment_x += (start.x + end.x) * cross
            moment_y += (start.y + end.y) * cross

        # the orientation of hull and holes is left to KLayout, so each loop is taken by its own sign
        orientation = sign if area > 0 else -sign
        total += orientation * area
        x += orientation * moment_x
        y += orientation * moment_y
    if total <= 0:
        raise GeometryError(f"gate polygon {polygon} has no area")
    return [round(x / (3 * total) * dbu, DIGITS), round(y / (3 * total) * dbu, DIGITS)]


# lvs

def run_lvs(cell_name, gds, cdl, folder):
    """Runs the kit's LVS deck on a cell's own GDS against the CDL in folder; returns the lvsdb path."""
    script = lvs_dir() / "run_lvs.py"
    if not script.is_file():
        raise GeometryError(f"LVS of {cell_name} cannot run: the kit's {script} is missing")
    if shutil.which("klayout") is None:
        raise GeometryError(f"LVS of {cell_name} cannot run: klayout is not on PATH")
    command = [
        sys.executable, "-c", PINNED, str(script), f"--layout={gds.resolve()}", f"--netlist={Path(cdl).resolve()}",
        f"--topcell={cell_name}", f"--run_dir={folder.resolve()}", "--run_mode=deep",
    ]
    finished = subprocess.run(
        command, cwd=folder, env=kit.spice_env(), stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT, text=True, errors="replace",
    )
    output = folder / "run_lvs.out"
    output.write_text(finished.stdout)
    if finished.returncode != 0:
        raise GeometryError(f"LVS of {cell_name} failed to run (exit code {finished.returncode}), see {output}")

    lvsdb = folder / f"{gds.stem}.lvsdb"
    log = folder / f"{gds.stem}.log"
    if not lvsdb.is_file() or not log.is_file():
        raise GeometryError(f"LVS of {cell_name} left no lvsdb or log in {folder}, see {output}")
    if MATCHED not in log.read_text(errors="replace"):
        raise GeometryError(f"LVS of {cell_name} does not pass: the netlists do not match, see {log}")
    return lvsdb


def gate_region(lvs, device, dbu):
    """The gate terminal shapes of a layout device and of every finger combined into it."""
    gate = device.device_class().terminal_id("G")
    shapes = lvs.shapes_of_terminal(device.terminal_ref(gate))
    if len(shapes) != 1:
        raise GeometryError(f"layout device {device.expanded_name()} has its gate on {len(shapes)} layers")
    layer, region = next(iter(shapes.items()))
    region = region.dup()

    # shapes_of_terminal leaves out the abstracts that combine_devices merged into the device
    layout = lvs.internal_layout()
    for reference in device.each_combined_abstract():
        trans = device.trans * reference.trans
        for shape in layout.cell(reference.device_abstract.cell_index()).shapes(layer).each():
            region.insert(shape.dpolygon.transformed(trans).to_itype(dbu))
    return region.merged()


def read_lvsdb(path, cell_name):
    """The gate region of the layout device paired with each schematic device, by upper-case name."""
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{cell_name}: cannot read the lvsdb: {error}") from None
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise GeometryError(f"{cell_name}: {path} holds no cross-reference")

    pairs = [
        pair for pair in xref.each_circuit_pair()
        if pair.first() is not None and pair.first().name == cell_name
    ]
    if len(pairs) != 1:
        raise GeometryError(f"{cell_name}: {path} has {len(pairs)} layout circuits of that name")
    circuit = pairs[0]
    if circuit.second() is None or circuit.status() != MATCH:
        raise GeometryError(f"LVS of {cell_name} does not pass: {path} does not pair the circuit")

    gates = {}
    dbu = lvs.internal_layout().dbu
    for pair in xref.each_device_pair(circuit):
        layout_device, schematic_device = pair.first(), pair.second()
        if schematic_device is None:
            raise GeometryError(f"{cell_name}: layout device {layout_device.expanded_name()} has no CDL device")
        name = schematic_device.name.upper()
        if layout_device is None:
            raise GeometryError(f"{cell_name}: CDL device {name} has no layout device")
        if pair.status() != MATCH:
            raise GeometryError(f"LVS of {cell_name} does not pass: device {name} does not match")
        if name in gates:
            raise GeometryError(f"{cell_name}: CDL device {name} is paired twice")
        gates[name] = gate_region(lvs, layout_device, dbu)

    counts = (len(list(circuit.first().each_device())), len(list(circuit.second().each_device())), len(gates))
    if len(set(counts)) != 1:
        raise GeometryError(
            f"{cell_name}: device count mismatch: {counts[0]} in the layout, {counts[1]} in the schematic,"
            f" {counts[2]} paired"
        )
    return gates


def assign(cell_name, devices, gates, areas, dbu):
    """Every gate area given to the one device whose gate terminal covers it, as positions."""
    names = {device.name.upper(): device for device in devices}
    if len(names) != len(devices):
        raise GeometryError(f"{cell_name}: the CDL names a device twice, ignoring case")
    if len(gates) != len(devices):
        raise GeometryError(f"{cell_name}: device count mismatch: {len(devices)} in the CDL, {len(gates)} paired")
    for name in names:
        if name not in gates:
            raise GeometryError(f"{cell_name}: CDL device {names[name].name} has no layout device")

    fingers = {name: [] for name in names}
    for polygon in areas.each():
        area = db.Region(polygon)
        owners = [name for name, region in gates.items() if (area - region).is_empty()]
        if len(owners) != 1:
            raise GeometryError(f"{cell_name}: gate area {polygon} lies in {len(owners)} device gates")
        fingers[owners[0]].append(centroid(polygon, dbu))

    result = {}
    for name, device in names.items():
        if not (gates[name] - areas).is_empty():
            raise GeometryError(f"{cell_name}: the gate of {device.name} reaches outside GatPoly over Activ")
        if len(fingers[name]) != device.ng:
            raise GeometryError(f"{cell_name}: {device.name} has {len(fingers[name])} gate fingers and ng={device.ng}")
        points = sorted(fingers[name])
        result[device.name] = {
            "x": round(sum(point[0] for point in points) / len(points), DIGITS),
            "y": round(sum(point[1] for point in points) / len(points), DIGITS),
            "fingers": points,
        }
    return result


# cache

def cache_key(cell_name, views):
    digest = hashlib.sha256()
    for label, data in (("cell", cell_name.encode()), ("gds", views["gds"].read_bytes()),
                        ("cdl", views["cdl"].read_bytes())):
        digest.update(f"{label}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest()


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_entry(path, cell_name, key, names):
    try:
        entry = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(entry, dict) or entry.get("cell") != cell_name or entry.get("key") != key:
        return None
    devices = entry.get("devices")
    if not isinstance(devices, dict) or set(devices) != names:
        return None
    for position in devices.values():
        if not isinstance(position, dict) or set(position) != {"x", "y", "fingers"}:
            return None
        fingers = position["fingers"]
        if not isinstance(fingers, list) or not fingers:
            return None
        if not all(isinstance(point, list) and len(point) == 2 and all(map(finite, point)) for point in fingers):
            return None
        for axis, coordinate in enumerate(("x", "y")):
            mean = sum(point[axis] for point in fingers) / len(fingers)
            if not finite(position[coordinate]) or abs(position[coordinate] - mean) > 10 ** -DIGITS:
                return None
    return devices


def write_entry(path, cell_name, key, devices):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.stem, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump({"cell": cell_name, "key": key, "devices": devices}, stream, indent=1, allow_nan=False)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# positions

def positions(cell_name, build=Path("build"), views=None):
    """Gate finger centroids and their mean, in um, of every CDL device of a cell, paired by the kit's LVS."""
    views = views or kit.cell_views()
    for view in ("gds", "cdl"):
        if not Path(views[view]).is_file():
            raise GeometryError(f"{cell_name}: the {view.upper()} {views[view]} is missing")
    layout = read_layout(views["gds"])
    cell = find_cell(layout, cell_name, views["gds"])
    try:
        devices = netlist.read_cell(cell_name, views).devices
    except netlist.NetlistError as error:
        raise GeometryError(f"{cell_name}: {error}") from None

    key = cache_key(cell_name, views)
    entry = Path(build) / "geometry" / f"{cell_name}_{key}.json"
    names = {device.name for device in devices}
    cached = read_entry(entry, cell_name, key, names)
    if cached is not None:
        return cached

    folder = Path(build) / "geometry" / "lvs" / cell_name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    gds = folder / f"{cell_name}.gds"
    extract(layout, cell, gds)
    lvsdb = run_lvs(cell_name, gds, views["cdl"], folder)
    gates = read_lvsdb(lvsdb, cell_name)
    areas = gate_areas(layout, cell, gate_layers())
    result = assign(cell_name, devices, gates, areas, layout.dbu)
    write_entry(entry, cell_name, key, result)
    return result
