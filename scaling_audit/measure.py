# ---------------------------------------------------------------------------
# measure.py    threshold crossings, delay and slew
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")

# Settling band around the rail, as a fraction of the supply
SETTLE_BAND = 0.01


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    delay: float
    slew:  float
    t_in:  float
    t_out: float


@dataclass(frozen=True)
class Levels:
    input:  float
    output: float
    lower:  float
    upper:  float


# ---------------------------------------------------------------------------
# Samples and crossings
# ---------------------------------------------------------------------------

def _samples(time, wave) -> tuple[np.ndarray, np.ndarray]:
    if np.iscomplexobj(time) or np.iscomplexobj(wave):
        raise MeasureError("complex samples can't be measured")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape:
        raise MeasureError(f"time and waveform shapes differ or are not one-dimensional: {time.shape}, {wave.shape}")
    if len(time) < 2:
        raise MeasureError(f"{len(time)} samples, at least 2 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("samples are not all finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase at every sample")
    return time, wave


def crossings(time, wave, level) -> list[tuple[float, str]]:
    time, wave = _samples(time, wave)

    # A sample exactly on the level counts as above it
    above = wave >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return [(float(t), "rise" if rising else "fall") for t, rising in zip(at, above[index + 1])]


# ---------------------------------------------------------------------------
# Threshold levels
# ---------------------------------------------------------------------------

def _check_edge(edge: str, label: str) -> None:
    if edge not in EDGES:
        raise MeasureError(f"{label} edge must be rise or fall, not '{edge}'")


def _delay_fraction(thresholds, pin: str, edge: str) -> float:
    return getattr(thresholds, f"{pin}_{edge}")


def levels(thresholds, vdd: float, input_edge: str, output_edge: str) -> Levels:
    _check_edge(input_edge, "input")
    _check_edge(output_edge, "output")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")

    fractions = {
        "input":  _delay_fraction(thresholds, "input", input_edge),
        "output": _delay_fraction(thresholds, "output", output_edge),
        "lower":  getattr(thresholds, f"slew_lower_{output_edge}"),
        "upper":  getattr(thresholds, f"slew_upper_{output_edge}"),
    }
    for name, fraction in fractions.items():
        if not 0.0 < fraction < 1.0:
            raise MeasureError(f"{name} threshold {fraction} is not a fraction of the swing between 0 and 1")
    if fractions["lower"] >= fractions["upper"]:
        raise MeasureError(f"slew thresholds {fractions['lower']} and {fractions['upper']} "
                           f"({output_edge}) are not in increasing order")
    if not 0.0 < thresholds.derate <= 1.0:
        raise MeasureError(f"slew derate {thresholds.derate} is outside (0, 1]")

    return Levels(**{name: fraction * vdd for name, fraction in fractions.items()})


# ---------------------------------------------------------------------------
# Delay and slew
# ---------------------------------------------------------------------------

def _single_crossing(time, wave, level: float, edge: str, start: float, stop: float, label: str) -> float:
    found = [(t, direction) for t, direction in crossings(time, wave, level) if start <= t <= stop]
    window = f"between {start:.6g} s and {stop:.6g} s"
    if not found:
        raise MeasureError(f"{label} never crosses {level:.6g} V {window}")
    if len(found) > 1:
        times = ", ".join(f"{t:.6g}" for t, _ in found)
        raise MeasureError(f"{label} crosses {level:.6g} V {len(found)} times {window} (at {times} s)")
    t, direction = found[0]
    if direction != edge:
        raise MeasureError(f"{label} crosses {level:.6g} V in a {direction} at {t:.6g} s, "
                           f"a {edge} was expected")
    return t


def measure_edge(time, v_in, v_out, vdd: float, thresholds, input_edge: str, output_edge: str,
                 start: float, stop: float) -> Edge:
    level = levels(thresholds, vdd, input_edge, output_edge)
    time, v_in = _samples(time, v_in)
    time, v_out = _samples(time, v_out)
    if not start < stop:
        raise MeasureError(f"window start {start:.6g} s is not before its stop {stop:.6g} s")
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the simulated "
                           f"{time[0]:.6g} s to {time[-1]:.6g} s")

    # Output crossings are searched from the start of the input ramp, so a negative delay is kept
    t_in = _single_crossing(time, v_in, level.input, input_edge, start, stop, "input")
    t_out = _single_crossing(time, v_out, level.output, output_edge, start, stop, "output")
    t_lower = _single_crossing(time, v_out, level.lower, output_edge, start, stop, "output (slew lower)")
    t_upper = _single_crossing(time, v_out, level.upper, output_edge, start, stop, "output (slew upper)")

    return Edge(delay=t_out - t_in, slew=abs(t_upper - t_lower) / thresholds.derate, t_in=t_in, t_out=t_out)


def settled(time, v_out, target: float, vdd: float, at: float) -> bool:
    time, v_out = _samples(time, v_out)
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"settling time {at:.6g} s lies outside the simulated "
                           f"{time[0]:.6g} s to {time[-1]:.6g} s")
    value = float(np.interp(at, time, v_out))
    return abs(value - target) <= SETTLE_BAND * vdd
