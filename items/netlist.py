import difflib
import re
from dataclasses import dataclass, field

from items import kit

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
WRAPPERS = {"nmos": "items_lv_nmos", "pmos": "items_lv_pmos"}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
PREFIX = "sg13g2_"
SHOWN = 10


class NetlistError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    try:
        return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int = 1
    geometry: dict = field(default_factory=dict)

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    devices: list
    area: float = 0.0

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions[port] == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions[port] == "output"]

    @property
    def supplies(self):
        return [port for port in self.ports if self.directions[port] not in ("input", "output")]

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name} has no device {name}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_block(text, name):
    body = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            body = [line]
            continue
        if body is not None:
            body.append(line)
            if head == ".ends":
                return body
    raise NetlistError(f"subcircuit {name} not found")


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return values


def read_cdl(text, name):
    block = subckt_block(text, name)
    ports = block[0].split()[2:]
    directions = {}
    devices = []
    for line in block[1:]:
        words = line.split()
        if not words:
            continue
        if line.upper().startswith("*.PININFO"):
            for item in words[1:]:
                port, _, code = item.rpartition(":")
                if code not in DIRECTIONS:
                    raise NetlistError(f"{name}: unknown pin direction {item!r}")
                directions[port] = DIRECTIONS[code]
            continue
        if words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        if not words[0].upper().startswith("M") or len(words) < 6:
            raise NetlistError(f"{name}: unexpected CDL line {line!r}")
        model = words[5]
        if model not in MODELS:
            raise NetlistError(f"{name}: device {words[0]} has unknown model {model}")
        values = parameters(words[6:])
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{name}: device {words[0]} has no w or l")
        devices.append(Device(
            name=words[0][1:],
            kind=MODELS[model],
            drain=words[1], gate=words[2], source=words[3], bulk=words[4],
            w=number(values["w"]), l=number(values["l"]),
            ng=int(number(values.get("ng", "1"))), m=int(number(values.get("m", "1"))),
        ))
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"{name}: no PININFO direction for {', '.join(missing)}")
    if not devices:
        raise NetlistError(f"{name}: no devices in the CDL")
    return ports, directions, devices


def read_spice_geometry(text, name):
    geometry = {}
    for line in subckt_block(text, name)[1:]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        values = parameters(words[6:])
        missing = [key for key in ("w", "l", "ng", "as", "ad", "ps", "pd") if key not in values]
        if len(words) < 6 or missing:
            raise NetlistError(f"{name}: SPICE device {words[0]} lacks {', '.join(missing) or 'nodes'}")
        geometry[words[0][1:]] = {
            "nodes": tuple(words[1:5]),
            "model": words[5],
            **{key: number(values[key]) for key in ("w", "l", "ng", "as", "ad", "ps", "pd")},
        }
    return geometry


def read_lef_area(text, name):
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise NetlistError(f"macro {name} not found in the LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise NetlistError(f"macro {name} has no SIZE")
    return round(number(size.group(1)) * number(size.group(2)), 6)


def cell_names(views=None):
    views = views or kit.cell_views()
    return re.findall(r"^\.SUBCKT\s+(\S+)", views["cdl"].read_text(), re.M | re.I)


def resolve_cell(name, names=None):
    if not name.strip():
        raise NetlistError("empty cell name")
    names = cell_names() if names is None else names
    matches = [known for known in names if known in (name, PREFIX + name)]
    if len(matches) == 1:
        return matches[0]
    if matches:
        raise NetlistError(f"cell {name!r} is ambiguous in the kit: {', '.join(matches)}")
    candidates = sorted({known for known in names if name.lower() in known.lower()})
    if not candidates:
        short = {known.removeprefix(PREFIX): known for known in names}
        candidates = [short[close] for close in difflib.get_close_matches(name.removeprefix(PREFIX), short, n=5)]
    hint = f"; candidates: {', '.join(candidates[:SHOWN])}" if candidates else ""
    if len(candidates) > SHOWN:
        hint += f" and {len(candidates) - SHOWN} more"
    raise NetlistError(f"{name!r} is not a cell of the kit{hint}")


def read_cell(name, views=None):
    views = views or kit.cell_views()
    ports, directions, devices = read_cdl(views["cdl"].read_text(), name)
    geometry = read_spice_geometry(views["spice"].read_text(), name)
    for device in devices:
        shape = geometry.get(device.name)
        if shape is None:
            raise NetlistError(f"{name}: device {device.name} is in the CDL but not in the SPICE netlist")
        if shape["nodes"] != device.nodes:
            raise NetlistError(f"{name}: device {device.name} connects differently in the CDL and SPICE")
        for key in ("w", "l"):
            if abs(shape[key] - getattr(device, key)) > 1e-12:
                raise NetlistError(f"{name}: device {device.name} {key} differs between CDL and SPICE")
        device.geometry = {key: shape[key] for key in ("as", "ad", "ps", "pd")}
    if set(geometry) != {device.name for device in devices}:
        raise NetlistError(f"{name}: CDL and SPICE list different devices")
    cell = Cell(name, ports, directions, devices)
    cell.area = read_lef_area(views["lef"].read_text(), name)
    return cell


def wrapper_subckt(cell, offsets=None):
    offsets = offsets or {}
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        shift = offsets.get(device.name, {})
        geometry = device.geometry
        lines.append(
            f"X{device.name} {' '.join(device.nodes)} {WRAPPERS[device.kind]}"
            f" w={device.w:.6g} l={device.l:.6g} ng={device.ng} m={device.m}"
            f" as={geometry['as']:.6g} ad={geometry['ad']:.6g}"
            f" ps={geometry['ps']:.6g} pd={geometry['pd']:.6g}"
            f" dvt={shift.get('dvt', 0):.6g} dmu={shift.get('dmu', 0):.6g}"
            f" dl={shift.get('dl', 0):.6g} dw={shift.get('dw', 0):.6g}"
        )
    lines.append(".ends")
    return "\n".join(lines)
