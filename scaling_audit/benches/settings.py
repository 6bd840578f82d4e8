# ---------------------------------------------------------------------------
# settings.py    windows, steps, zones and limits of every bench
# ---------------------------------------------------------------------------

import math

EDGES          = ("rise", "fall")
START          = 50e-12     # first input edge begins here (s)
TAIL           = 5e-12      # simulated past the last window (s)
WINDOW_MIN     = 100e-12    # shortest settling time after a ramp (s)
WINDOW_DELAY   = 1.5        # window multiple of the expected delay
WINDOW_SLEW    = 3.5        # window multiple of the expected output slew
FINE_SLEW      = 40e-12     # output slews below this are resolved finer (s)
FINE_RESOLUTION   = 0.1e-12
COARSE_RESOLUTION = 0.5e-12
STEP_LIMIT     = 20e-12     # largest time step anywhere (s)
EDGE_SAMPLES   = 25         # least steps across an output slew
RERUN_FACTOR   = 2.0        # window multiple of the one re-run
DECK_TRANSIENTS = 1000      # most transients in one deck
CAPACITANCE_SETTLE = 2e-9   # hold after each ramp of a capacitance bench (s)

# Flip-flop benches
DATA_STEP    = 50e-12    # 0 to 100% ramp of a toggled data pin (s)
CLOCK_SETTLE = 5e-9      # least clock low time before the measured edge (s)

# Fine-step zone of a flip-flop bench around the expected output edge
ZONE_START    = 0.2      # zone start as a fraction of the measured clock ramp
ZONE_SLEWS    = 2.0      # margin past the expected edge in output slews
ZONE_DELAY    = 0.25     # margin past the expected edge as a fraction of the delay
ZONE_STEPS    = 10       # margin past the expected edge in fine steps
ZONE_SPACING  = 1.8      # breakpoint spacing in fine steps
ZONE_COST     = 2.5      # accepted points per fine step inside the zone
ZONE_OVERHEAD = 1000     # accepted points outside the zone, estimated
ZONE_GAIN     = 0.7      # zone kept only below this share of the uniform run's points
ZONE_GUARD    = 2        # breakpoint spacings between a crossing and either end of the zone

# Fine-step zone of a gate bench over the input ramp and the cell's internal stages
GATE_ZONE_SLEWS = 2.0    # margin past the expected fast edge in its output slews
GATE_ZONE_GAIN  = 0.7    # zone kept only below this share of the uniform run's maximum steps


def time_step(slew: float) -> float:
    """Largest step that resolves a threshold crossing of an output edge of this slew.

    Linear interpolation between samples h apart on an exponential edge of time
    constant tau misses its crossing by h^2 / (8 tau), and tau is about 0.72 of
    the 20 to 80% slew, so h = sqrt(8 x resolution x tau). The integration error
    of the edge itself needs EDGE_SAMPLES steps across the slew, which is the
    tighter limit on every edge slower than a few picoseconds.
    """
    resolution = FINE_RESOLUTION if slew < FINE_SLEW else COARSE_RESOLUTION
    slew = max(slew, 1e-12)
    return min(STEP_LIMIT, slew / EDGE_SAMPLES, math.sqrt(8.0 * resolution * 0.72 * slew))
