import os
import shutil
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typ", "mos_tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C"),
        Corner("slow", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"),
        Corner("fast", "mos_ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C"),
        Corner("typ_1p50", "mos_tt", 1.50, 25, "sg13g2_stdcell_typ_1p50V_25C"),
        Corner("slow_1p35", "mos_ss", 1.35, 125, "sg13g2_stdcell_slow_1p35V_125C"),
        Corner("fast_1p65", "mos_ff", 1.65, -40, "sg13g2_stdcell_fast_1p65V_m40C"),
    )
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise KitError(f"{KIT} not found under PDK_ROOT={root}")
    return path


def kit_dir():
    return pdk_root() / KIT


def cell_views():
    base = kit_dir() / "libs.ref" / LIBRARY
    return {
        "cdl": base / "cdl" / f"{LIBRARY}.cdl",
        "spice": base / "spice" / f"{LIBRARY}.spice",
        "lef": base / "lef" / f"{LIBRARY}.lef",
        "gds": base / "gds" / f"{LIBRARY}.gds",
        "lib": base / "lib",
    }


def liberty_path(corner_name):
    path = cell_views()["lib"] / f"{corner(corner_name).liberty}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    return path


def ngspice_dir():
    return kit_dir() / "libs.tech" / "ngspice"


def spiceinit():
    path = ngspice_dir() / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


def model_dir():
    return ngspice_dir() / "models"


def spice_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def ngspice():
    exe = shutil.which("ngspice")
    if not exe:
        raise KitError("ngspice is not on PATH")
    return exe
