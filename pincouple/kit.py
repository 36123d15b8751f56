"""Paths into the process kit and values read from it."""

import os
from pathlib import Path

KIT_NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit: str = KIT_NAME) -> Path:
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"no process kit named {kit} under {pdk_root()}")
    return path


def model_library(kit: str = KIT_NAME) -> Path:
    return kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def library_dir(kit: str = KIT_NAME) -> Path:
    return kit_dir(kit) / "libs.ref" / LIBRARY


def shipped_liberty(corner: str = "tt_025C_1v80", kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "lib" / f"{LIBRARY}__{corner}.lib"


def cdl_file(kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "cdl" / f"{LIBRARY}.cdl"


def mag_dir(kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "mag"


def lef_file(kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "lef" / f"{LIBRARY}.lef"


def verilog_file(kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "verilog" / f"{LIBRARY}.v"


def magicrc(kit: str = KIT_NAME) -> Path:
    return kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"


def netgen_setup(kit: str = KIT_NAME) -> Path:
    return kit_dir(kit) / "libs.tech" / "netgen" / f"{kit}_setup.tcl"


def full_name(cell: str) -> str:
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


def short_name(cell: str) -> str:
    return cell.removeprefix(LIBRARY + "__")
