# ---------------------------------------------------------------------------
# kit.py    paths into the installed process kit
# ---------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


# Kits known to the audit
KITS = {
    "sky130hd": ("sky130A", "sky130_fd_sc_hd"),
}

# The older library carries its own ss, tt and ff fits
OLDER_MODELS = "libs.tech/ngspice"


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path
    pdk: str
    library: str

    @property
    def tech(self) -> Path:
        return self.pdk_root / self.pdk / "libs.tech"

    @property
    def reference(self) -> Path:
        return self.pdk_root / self.pdk / "libs.ref" / self.library

    def cell_name(self, cell: str) -> str:
        prefix = self.library + "__"
        return cell if cell.startswith(prefix) else prefix + cell

    def liberty(self, corner: str) -> Path:
        return self._existing(self.reference / "lib" / f"{self.library}__{corner}.lib")

    def mag(self, cell: str) -> Path:
        return self._existing(self.reference / "mag" / f"{self.cell_name(cell)}.mag")

    def spice(self) -> Path:
        return self._existing(self.reference / "spice" / f"{self.library}.spice")

    def lef(self) -> Path:
        return self._existing(self.reference / "lef" / f"{self.library}.lef")

    def magicrc(self) -> Path:
        return self._existing(self.tech / "magic" / f"{self.pdk}.magicrc")

    def netgen_setup(self) -> Path:
        return self._existing(self.tech / "netgen" / f"{self.pdk}_setup.tcl")

    def model_library(self) -> Path:
        return self._existing(self.tech / "combined" / "sky130.lib.spice")

    @staticmethod
    def _existing(path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path


def open_kit(name: str = "sky130hd") -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}' (known: {', '.join(sorted(KITS))})")
    if not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set, so the kit can't be found")
    pdk_root = Path(os.environ["PDK_ROOT"])
    pdk, library = KITS[name]
    if not (pdk_root / pdk).is_dir():
        raise KitError(f"kit '{name}' needs {pdk_root / pdk}, which is missing")
    return Kit(name, pdk_root, pdk, library)


class OlderModels(Kit):
    """The kit with the older libs.tech/ngspice model library in place of the combined one."""

    def model_library(self) -> Path:
        return self._existing(self.tech / "ngspice" / "sky130.lib.spice")


def older_kit(kit):
    if not isinstance(kit, Kit):
        raise KitError(f"kit {kit!r} has no model library to swap")
    return OlderModels(kit.name, kit.pdk_root, kit.pdk, kit.library)


def short(cell: str) -> str:
    """A cell's name without the library prefix."""
    return cell.split("__", 1)[-1]
