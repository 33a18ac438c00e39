# ----------------------------------------------------------------------
# settle.py  integrator settling time over stretched phi2 phases
# ----------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import output, wrdata

BAND           = 1e-3        # of the final value
FIT_WINDOW     = 1.2e-6      # s, at the end of a stretched phi2
FIT_STEP       = 1e-9        # s
MIN_FIT_POINTS = 100
READ_AHEAD     = 3e-9        # s, before the fall of ph2e, ahead of the rise of ph2eb
LONG_PHASE     = 1.5e-6      # s, shortest stretched phi2
MIN_SWING      = 1.0         # V, of ph2 and ph2e


# ======================================================================
# Waveforms
# ======================================================================

def load_waveform(path):
    """time, output, ph2 and ph2e of the bench's wrdata file."""
    time, (wave, ph2, ph2e) = wrdata.load(path, 3)
    return time, wave, ph2, ph2e


def crossings(time, wave, edge):
    """Times at which wave crosses the middle of its swing, rising or falling."""
    if np.ptp(wave) < MIN_SWING:
        raise ValueError(f"a clock phase swings {np.ptp(wave):.3g} V")
    level = 0.5 * (wave.min() + wave.max())
    above = wave > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    steps = steps[above[steps + 1] == (edge == "rise")]
    return time[steps] + (level - wave[steps]) * (time[steps + 1] - time[steps]) / (wave[steps + 1] - wave[steps])


def stretched_phases(time, ph2, ph2e):
    """(start, end) of each phi2 longer than LONG_PHASE, from the ph2 rise to the ph2e fall."""
    falls = crossings(time, ph2e, "fall")
    phases = []
    for rise in crossings(time, ph2, "rise"):
        later = falls[falls > rise]
        if len(later) and later[0] - rise > LONG_PHASE:
            phases.append((rise, later[0] - READ_AHEAD))
    return phases


# ======================================================================
# Settling
# ======================================================================

def settle(time, wave, start, end):
    """Settling time to BAND of the final value, and that value, over start to end.

    The final value is a line fitted over the last FIT_WINDOW before end,
    which takes out the drift of leakage; it is given at the start.
    """
    fit_start = end - FIT_WINDOW
    if fit_start <= start:
        raise ValueError(f"the phase from {start:.4g} s is shorter than the fit window")
    if np.count_nonzero((time >= fit_start) & (time <= end)) < MIN_FIT_POINTS:
        raise ValueError(f"fewer than {MIN_FIT_POINTS} points in the fit window before {end:.4g} s")
    grid = np.arange(fit_start, end, FIT_STEP)
    slope, final = np.polyfit(grid - start, np.interp(grid, time, wave), 1)
    band = BAND * abs(final)

    # last time outside the band
    inside = (time >= start) & (time <= end)
    times, error = time[inside], np.abs(wave[inside] - (final + slope * (time[inside] - start)))
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        raise ValueError(f"the output never leaves the band after {start:.4g} s, so there was no step")
    k = outside[-1]
    if times[k] >= fit_start:
        raise ValueError(f"the output is still outside the band at {times[k]:.4g} s, in the fit window")
    last = times[k] + (error[k] - band) * (times[k + 1] - times[k]) / (error[k] - error[k + 1])
    return last - start, final, np.interp(start, time, wave)


def figures(time, wave, ph2, ph2e):
    phases = stretched_phases(time, ph2, ph2e)
    if len(phases) != 2:
        raise ValueError(f"{len(phases)} stretched phases of phi2, expected two (down, up)")
    results = []
    for (start, end), name, sign in zip(phases, ("down", "up"), (-1.0, 1.0)):
        settle_s, final, before = settle(time, wave, start, end)
        if sign * (final - before) <= 0.0:
            raise ValueError(f"the {name} step goes from {before:.4g} V to {final:.4g} V")
        results.append((settle_s * 1e9, final))
    (down_ns, low), (up_ns, high) = results
    return {
        "settle_down_ns": down_ns,
        "v1_low_v":       low,
        "settle_up_ns":   up_ns,
        "v1_high_v":      high,
        "settle_ns":      max(down_ns, up_ns),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.settle")
    parser.add_argument("rundir", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--file", default="settle.txt", help="waveform file in the run folder")
    args = parser.parse_args(argv)
    if args.rundir is None:
        parser.error("no RUNDIR and no $SIGNOFF_DIR")
    return output.report(lambda: figures(*load_waveform(args.rundir / args.file)))


if __name__ == "__main__":
    sys.exit(main())
