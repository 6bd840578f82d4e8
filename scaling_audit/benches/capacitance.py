# ---------------------------------------------------------------------------
# capacitance.py    input pin capacitance from charge over swing
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np

from .. import decks
from ..corners import Corner
from ..kit import Kit
from ..liberty.read import Cell, Header
from ..rawfile import read_raw
from ..simulate import run_deck
from .bench import CharacteriseError, net, subckt_ports
from .settings import CAPACITANCE_SETTLE, START, time_step


def capacitance_bench(kit: Kit, corner: Corner, header: Header, cell: Cell, pins: list[str], slew: float,
                      netlist: Path, folder: Path) -> dict[str, tuple[float, float]]:
    """Rise and fall capacitance of each pin, charge over swing on a ramp of the given table slew.

    Every other input is held low, so a clock stays low and a latch behind a
    data pin is open, as when the pin is set up ahead of a clock edge.
    """
    thresholds = header.thresholds
    ramp = slew * header.time_unit * thresholds.derate / (thresholds.slew_upper_rise - thresholds.slew_lower_rise)
    inputs = sorted(name for name, pin in cell.pins.items() if pin.direction == "input")
    ports = subckt_ports(netlist, cell.name)
    rise_at, fall_at = START, START + ramp + CAPACITANCE_SETTLE
    end = fall_at + ramp + CAPACITANCE_SETTLE
    step = time_step(ramp)
    stop = decks.stop_time(fall_at + ramp, end, step)

    runs = []
    for index, pin in enumerate(pins):
        source = f"vpin_{pin.lower()}"
        runs += [
            f"alter @{source}[pwl] = [ 0 0 {decks.spice_number(rise_at)} 0 {decks.spice_number(rise_at + ramp)} "
            f"{decks.spice_number(corner.vdd)} {decks.spice_number(fall_at)} {decks.spice_number(corner.vdd)} "
            f"{decks.spice_number(fall_at + ramp)} 0 ]",
            f"echo point {index}",
            f"save v({net(pin)}) i({source}) i(vtherm)",
            f"tran {decks.spice_number(step)} {decks.spice_number(stop)} 0 {decks.spice_number(step)}",
            f"write point_{index} v({net(pin)}) i({source}) i(vtherm)",
            "setplot const",
            "destroy all",
            f"alter @{source}[pwl] = [ 0 0 1n 0 2n 0 3n 0 4n 0 ]",
        ]
    values = dict(
        title=f"scaling-audit capacitance bench {cell.name} {corner.name}",
        model_library=kit.model_library(), section=corner.process, netlist=netlist,
        vdd=decks.spice_number(corner.vdd), temp=decks.spice_number(corner.temp),
        sources="\n".join(f"vpin_{pin.lower()} {net(pin)} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)" for pin in inputs),
        ports=" ".join(net(port) for port in ports), cell=cell.name, runs="\n".join(runs),
    )
    deck = decks.write_deck(folder, "capacitance", values)
    run = run_deck(deck, list(range(len(pins))))

    found = {}
    for index, pin in enumerate(pins):
        reason = run.failure(index)
        if reason:
            raise CharacteriseError(f"{cell.name} pin {pin} capacitance: {reason}")
        plot = read_raw(run.points[index])[0]
        time_axis = np.real(plot["time"])
        decks.check_temperature(float(np.real(plot["i(vtherm)"])[0]), corner.temp)
        current = np.real(plot[f"i(vpin_{pin.lower()})"])
        rising = (time_axis >= rise_at) & (time_axis <= fall_at)
        falling = (time_axis >= fall_at) & (time_axis <= end)
        charge_rise = -np.trapezoid(current[rising], time_axis[rising])
        charge_fall = np.trapezoid(current[falling], time_axis[falling])
        scale = corner.vdd * header.capacitance_unit
        found[pin] = (charge_rise / scale, charge_fall / scale)
        if not all(np.isfinite(value) and value > 0 for value in found[pin]):
            raise CharacteriseError(f"{cell.name} pin {pin}: charge over swing {found[pin]} is not positive")
    shutil.rmtree(folder, ignore_errors=True)
    return found
