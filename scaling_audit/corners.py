# ---------------------------------------------------------------------------
# corners.py    corner and operating-point names
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Characterised temperature range of the kit
TEMP_LOW  = -40.0
TEMP_HIGH = 125.0

NAME_PATTERN = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @property
    def extrapolated(self) -> bool:
        return not (TEMP_LOW <= self.temp <= TEMP_HIGH)


def parse_corner(name: str) -> Corner:
    match = NAME_PATTERN.match(name)
    if not match:
        raise CornerError(f"corner name '{name}' is not PROCESS_TEMPC_VOLTvMILLI (e.g. ss_085C_1v52)")
    process, negative, degrees, volts, hundredths = match.groups()
    temp = -float(degrees) if negative else float(degrees)
    vdd = int(volts) + int(hundredths) / 100.0
    return Corner(name, process, temp, vdd)


# Shipped sky130_fd_sc_hd corners (the ccsnoise files repeat two of them)
SHIPPED = (
    "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76",
    "ss_100C_1v40", "ss_100C_1v60",
    "tt_025C_1v80", "tt_100C_1v80",
    "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
    "ff_100C_1v65", "ff_100C_1v95",
)


def is_shipped(name: str) -> bool:
    return name in SHIPPED


def bracketing(corner: Corner) -> list[str]:
    """Shipped corners of the same process that bracket the point in supply and temperature."""
    same = [parse_corner(name) for name in SHIPPED if name.startswith(corner.process + "_")]
    temps = sorted({c.temp for c in same})
    low_t = max((t for t in temps if t <= corner.temp), default=None)
    high_t = min((t for t in temps if t >= corner.temp), default=None)
    if low_t is None or high_t is None:
        raise CornerError(f"{corner.name}: no shipped {corner.process} corners bracket {corner.temp} C")
    # Supplies shipped at both temperatures, so the four corners form a rectangle
    common = None
    for temp in {low_t, high_t}:
        supplies = {c.vdd for c in same if c.temp == temp}
        common = supplies if common is None else common & supplies
    low_v = max((v for v in common if v <= corner.vdd + 1e-9), default=None)
    high_v = min((v for v in common if v >= corner.vdd - 1e-9), default=None)
    if low_v is None or high_v is None:
        raise CornerError(f"{corner.name}: no shipped {corner.process} supplies bracket {corner.vdd} V at both temperatures")
    chosen = []
    for temp in sorted({low_t, high_t}):
        for vdd in sorted({low_v, high_v}):
            chosen.append(next(c.name for c in same if c.temp == temp and c.vdd == vdd))
    return chosen


def index_source(corner: Corner) -> str:
    """Shipped corner whose index grid seeds the tables at this corner or operating point."""
    if is_shipped(corner.name):
        return corner.name
    candidates = [parse_corner(name) for name in SHIPPED if name.startswith(corner.process + "_")]
    nearest = min(candidates, key=lambda c: (abs(c.temp - corner.temp) / 100.0 + abs(c.vdd - corner.vdd), -c.vdd))
    return nearest.name
