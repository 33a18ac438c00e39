# ----------------------------------------------------------------------
# blocks.py  block runs and fits for the model parameters
# ----------------------------------------------------------------------
import argparse
import contextlib
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import cpu, settle, wrdata
from model.equations import settling_error

ROOT  = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

F_EXC         = 500e3
C_OFF_DESIGN  = 2.25e-12
R_VCM         = 50.0
C_VCM         = 10e-9
MIM_MISMATCH  = 0.01                # relative sigma times sqrt(area in um^2)
NOISE_FROM_HZ = 1e3
V1_NOISE_BAND = (100e3, 1e9)        # flicker below stays near DC once sampled
FALLEN_DB     = 20.0                # density at the top of the band below its peak
SETTLE_BAND   = (0.02, 2e-4)        # error of the step, fitted for tau
LOBE_FLOOR    = 10.0                # lobes below a decade above band[1] are not fitted
MIN_TAIL      = 5e-9
END_STRETCH   = 2e-9                # for the slope at the sample instant
GRID          = 0.1e-9
PERIOD        = 500e-9
CLKGEN_CYCLE  = 1                   # the first cycle of the clkgen run carries its start

KEYS = [
    "corner", "temp_c", "vdd_v", "mim_scale",
    "c_dac_f", "c_i1_f", "c_fb_f", "c_s2_f", "c_i2_f",
    "ota1_gain_db", "ota2_gain_db",
    "int1_tau_s", "int1_slew_v_per_s", "int1_window_s",
    "int2_tau_s", "int2_slew_v_per_s", "int2_window_s",
    "z_sum_re_ohm", "z_sum_im_ohm", "c_xin_chip_f",
    "t_phi1_fall_s", "t_phi2_fall_s", "comparator_offset_v", "ota1_noise_v2", "v1_noise_v2",
    "z_vcm_re_ohm", "z_vcm_im_ohm", "c_fb_sigma_rel", "c_dac_sigma_rel",
]

# figures that each deck prints, and the waveform file it writes
DECK_FIGURES = {
    "caps":        ["c_i1_f", "c_fb_f", "c_dac_f", "c_s2_f", "c_i2_f", "c_off_f"],
    "ota_gain":    ["ota1_gain_db", "ota2_gain_db"],
    "z_sum":       ["z_sum_re_ohm", "z_sum_im_ohm", "z_node_re_ohm", "z_node_im_ohm"],
    "c_xin":       ["c_xin_pos0_f", "c_xin_pos1_f", "c_xin_pos2_f", "c_xin_pos3_f"],
    "comparator":  ["comparator_offset_v", "comparator_hysteresis_v"],
    "ota_noise":   [],
    "v1_noise":    [],
    "clkgen":      [],
    "int1_settle": [],
    "int2_settle": [],
}
DECK_FILES = {
    "ota_noise":   "ota_noise.txt",
    "v1_noise":    "v1_noise.txt",
    "clkgen":      "clkgen.txt",
    "int1_settle": "int1_settle.txt",
    "int2_settle": "int2_settle.txt",
}


class BlockError(ValueError):
    pass


# ======================================================================
# Decks and ngspice
# ======================================================================

LEVEL = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|can't find|could not find|"
                   r"\.?meas(ure)?\s+\w+\s+\S+.*failed!|measure.*failed|Transient op started|"
                   r"Nodeset on non-existent node")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)


def compose(deck_text, header, netlist, root=ROOT):
    """A run deck: the title, the corner header, the netlist, the upper levels, then the body."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*") or not lines[0].strip("* \t"):
        raise BlockError("the deck has no title line")
    levels, body = [], []
    for line in lines[1:]:
        match = LEVEL.match(line)
        if match:
            levels.append(f'.include "{Path(root) / match[1]}"')
        else:
            body.append(line)
    includes = [f'.include "{header}"', f'.include "{netlist}"', *levels]
    return "\n".join([lines[0], *includes, *body]) + "\n"


def log_errors(text):
    """Lines that void a run. An operating point found only by the transient
    fallback counts among them, because it can leave a latch metastable."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def figures(text, names):
    """{name: value} for each expected 'name = number' line, which must appear once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found.setdefault(match[1], []).append(match[2])
    values = {}
    for name in names:
        seen = found.get(name, [])
        if len(seen) != 1:
            raise BlockError(f"{name} printed {len(seen)} times, expected once")
        try:
            value = float(seen[0])
        except ValueError:
            raise BlockError(f"{name} = '{seen[0]}' is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} = {value} is not finite")
        values[name] = value
    return values


def iterations(text):
    counts = ITERATIONS.findall(text)
    if not counts:
        raise BlockError("no 'Total iterations' line (rusage all)")
    return sum(int(count) for count in counts)


def run_deck(name, folder, header, netlist):
    """Run one block deck in folder; its figures, iterations and CPU seconds."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose((DECKS / f"{name}.sp").read_text(), header, netlist))
    if name in DECK_FILES:
        (folder / DECK_FILES[name]).unlink(missing_ok=True)

    text, cpu = simulate(deck, log)
    return figures(text, DECK_FIGURES[name]), iterations(text), cpu


def simulate(deck, log):
    """Run ngspice on a deck in its own folder; the log's text and the CPU seconds.

    Any line that voids a run, or a non-zero exit, raises BlockError.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent,
                              stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if errors:
        raise BlockError(f"{errors[0]} (see {log})")
    if done.returncode != 0:
        raise BlockError(f"ngspice exit code {done.returncode} (see {log})")
    return text, cpu


# ======================================================================
# Waveforms
# ======================================================================

def load_waveform(path, signals):
    """time and the signals of a wrdata file of (time, value) column pairs."""
    try:
        return wrdata.load(path, signals)
    except ValueError as error:
        raise BlockError(str(error)) from None


def crossing(time, wave, level, edge, after=0.0):
    """First time after 'after' at which wave crosses level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    above = wave > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    for k in steps:
        if (edge == "rise") != bool(above[k + 1]):
            continue
        t = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
        if t > after:
            return float(t)
    raise BlockError(f"no {edge} through {level:g} after {after:g} s")


# ======================================================================
# Fits
# ======================================================================

def settling(time, wave, t_start, t_end, window=None, band=SETTLE_BAND):
    """Step, slew rate and time constant of a step response from t_start to t_end.

    The slew rate is the mean slope from 30 % to 60 % of the step, which
    leaves out the feedthrough at the phase edge. A response that has settled
    gives tau from the decay of its last lobe of error, from band[0] of the
    step (or half the lobe's peak) down to band[1]. A response still short of
    its final value at t_end (slow, ringing or slewing late) gives the tau at
    which the model's settling_error, over window, leaves the residual that
    the run shows at t_end.
    """
    if not t_start < t_end:
        raise BlockError(f"the window {t_start:g} s to {t_end:g} s is empty")
    window = t_end - t_start if window is None else window
    grid = np.arange(t_start, t_end, GRID)
    v = np.interp(grid, time, wave)
    v_start, v_end = v[0], float(np.interp(t_end, time, wave))
    step = v_end - v_start
    if abs(step) < 1e-3:
        raise BlockError(f"the step is {step:g} V")
    error = (v - v_end) / step

    # slew rate
    progress = 1.0 + error
    t30 = grid[np.argmax(progress >= 0.3)]
    t60 = grid[np.argmax(progress >= 0.6)]
    if not (progress >= 0.6).any() or t60 <= t30:
        raise BlockError("the step response does not pass 30 % and 60 % of the step in order")
    slew = 0.3 * abs(step) / (t60 - t30)
    result = {"step_v": float(step), "slew_v_per_s": float(slew)}

    # last lobe of error that a tail can be fitted to
    upper, lower = band
    size = np.abs(error)
    lobes = [(first, stop) for first, stop in error_lobes(error, lower)
             if size[first:stop].max() > LOBE_FLOOR * lower]
    first, stop = lobes[-1]
    last = stop >= len(grid) or not (size[stop:] > lower).any()
    peak = first + int(np.argmax(size[first:stop]))

    # settled: tau times the slope at t_end, the residual of a single pole,
    # lies inside the lower band
    final_slope = end_slope(time, wave, t_end)
    tail = settled_tail(grid, error, peak, band)
    if tail is not None and abs(final_slope) * tail["tau_s"] < lower * abs(step):
        result.update(tau_s=tail["tau_s"], tail_start_s=tail["tail_start_s"], tail_stop_s=tail["tail_stop_s"],
                      residual_v=final_slope * tail["tau_s"], method="tail")
        return result

    # not settled: the residual at t_end, from the tail there is, the
    # envelope of a ringing response, or the slope at t_end
    slope = np.gradient(error, grid) * step
    if peak == 0:
        begin = decay_start(grid, size, slope, slew, t60, upper)
    else:
        begin = peak + int(np.argmax(size[peak:] <= size[peak] / 2.0))
    end = len(grid) if last else stop
    residual, method = None, None
    if len(lobes) >= 4:
        residual, method = ringing_residual(grid, error, lobes[1:], t_end), "envelope"
    elif grid[end - 1] - grid[begin] >= MIN_TAIL:
        fitted = free_tail(grid[begin:end], error[begin:end])
        if fitted is not None:
            residual, method = fitted, "fit"
    if residual is None:
        residual, method = slope_residual(grid, slope, final_slope, slew, t60, t_end, step), "slope"

    residual_v = residual * step
    result.update(tau_s=model_tau(abs(step + residual_v), slew, window, abs(residual_v)),
                  tail_start_s=float(grid[begin]), tail_stop_s=float(t_end),
                  residual_v=float(residual_v), method=method)
    return result


def error_lobes(error, lower):
    """Index ranges [first, stop) of one sign of error among the samples above lower."""
    significant = np.nonzero(np.abs(error) > lower)[0]
    if len(significant) == 0:
        raise BlockError("the step response has no error above the fitted band")
    signs = np.sign(error[significant])
    changes = np.nonzero(signs[1:] != signs[:-1])[0]
    starts = [0, *(significant[changes + 1])]
    stops = [*(significant[changes] + 1), significant[-1] + 1]
    return list(zip(starts, stops))


def settled_tail(grid, error, peak, band):
    """tau and fitted final value of the decay from band[0] (or half the peak) to band[1]."""
    upper, lower = band
    size = np.abs(error)
    inside = np.nonzero(size[peak:] <= min(upper, size[peak] / 2.0))[0]
    if len(inside) == 0:
        return None
    first = peak + inside[0]
    below = np.nonzero(size[first:] < lower)[0]
    if len(below) == 0:
        return None
    stop = first + below[0]
    if grid[stop] - grid[first] < MIN_TAIL:
        return None

    # v = v_final + a exp(-t / tau), the final value free, because the value
    # at t_end still carries the tail and would bend the fit
    nanoseconds = (grid[first:stop] - grid[first]) * 1e9
    slope, _ = np.polyfit(nanoseconds, np.log(size[first:stop]), 1)
    if slope >= 0.0:
        return None
    try:
        rate, final = tail_rate(nanoseconds, error[first:stop], -slope)
    except BlockError:
        return None
    return {"tau_s": 1e-9 / rate, "residual": final,
            "tail_start_s": float(grid[first]), "tail_stop_s": float(grid[stop])}


def tail_rate(x, y, guess, spread=5.0, rounds=4):
    """Rate r and constant c of y = c + a exp(-r x) by least squares, c and a solved for each r."""
    def solve(rate):
        design = np.column_stack((np.ones_like(x), np.exp(-rate * x)))
        coefficients, sums, _, _ = np.linalg.lstsq(design, y, rcond=None)
        return (sums[0] if len(sums) else 0.0), coefficients[0]

    low, high = guess / spread, guess * spread
    for _ in range(rounds):
        rates = np.geomspace(low, high, 41)
        best = int(np.argmin([solve(rate)[0] for rate in rates]))
        if best in (0, len(rates) - 1):
            raise BlockError("the tail fit found no decay rate near the log-linear one")
        low, high = rates[best - 1], rates[best + 1]
    return float(rates[best]), float(solve(rates[best])[1])


def decay_start(grid, size, slope, slew, t60, upper):
    """First sample of the linear decay: band[0] of the step, or the slope at half the slew rate."""
    after = grid >= t60
    slow = np.nonzero(after & (np.abs(slope) < 0.5 * slew))[0]
    inside = np.nonzero(after & (size <= upper))[0]
    candidates = [indices[0] for indices in (slow, inside) if len(indices)]
    return min(candidates) if candidates else len(grid) - 1


def free_tail(x, y):
    """Final value c of y = c + a exp(-r x) over the stretch, or None where no decay fits."""
    nanoseconds = (x - x[0]) * 1e9
    span = nanoseconds[-1]
    try:
        _, final = tail_rate(nanoseconds, y, 1.0 / span, spread=30.0, rounds=6)
    except BlockError:
        return None
    return final


def ringing_residual(grid, error, lobes, t_end):
    """Envelope at t_end of a ringing response, in parts of the step.

    The extremes of the lobes ring about the final value, which the last
    three give as (e1 e3 - e2^2) / (e1 + e3 - 2 e2), and their distances
    from it decay as the envelope.
    """
    peaks = [first + int(np.argmax(np.abs(error[first:stop]))) for first, stop in lobes]
    extremes = error[peaks]
    e1, e2, e3 = extremes[-3:]
    final = (e1 * e3 - e2 ** 2) / (e1 + e3 - 2.0 * e2)
    slope, offset = np.polyfit(grid[peaks] * 1e9, np.log(np.abs(extremes - final)), 1)
    if slope >= 0.0:
        raise BlockError("the ringing of the step response does not decay")
    return float(np.exp(offset + slope * t_end * 1e9))


def end_slope(time, wave, t_end, stretch=END_STRETCH):
    """dv/dt at t_end, a straight line through the samples of the last stretch."""
    near = (time >= t_end - stretch) & (time <= t_end)
    if near.sum() < 3:
        raise BlockError(f"fewer than 3 samples in the last {stretch:g} s before {t_end:g} s")
    return float(np.polyfit(time[near] - t_end, wave[near], 1)[0])


def slope_residual(grid, slope, end_slope, slew, t60, t_end, step):
    """Residual in parts of the step from the slope at t_end and the time since slewing ended.

    Once the slope has fallen to a part f of the slew rate at t_f, a single
    pole gives |dv/dt| = f SR exp(-(t - t_f) / tau) and a residual of
    tau dv/dt. f is the geometric mean of 1 and the slope ratio at t_end,
    within 0.5 to 0.95.
    """
    ratio = abs(end_slope) / slew
    part = min(max(math.sqrt(ratio), 0.5), 0.95)
    if ratio >= 0.9 * part:
        raise BlockError(f"the step response slews up to the sample instant at {slew:.3g} V/s, "
                         "so no settling is seen")
    if end_slope == 0.0:
        return 0.0
    fallen = np.nonzero((grid >= t60) & (np.abs(slope) < part * slew))[0]
    t_part = grid[fallen[0]] if len(fallen) else t_end
    tau = (t_end - t_part) / math.log(part / ratio)
    return float(tau * end_slope / step)


def model_tau(size, slew, window, residual):
    """tau at which settling_error(size, tau, slew, window) leaves the residual (volts).

    The error grows with tau except while the step slews through the whole
    window, where it is size - SR T for every tau, so a residual below that
    takes the longest tau of the plateau.
    """
    def missing(tau):
        return abs(settling_error(size, tau, slew, window)) - residual

    low, high = 1e-12, 1e-3
    if missing(high) < 0.0:
        raise BlockError(f"no settling time constant leaves a residual of {residual:g} V")
    if missing(low) >= 0.0:
        return max(size / slew - window, low)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if missing(middle) < 0.0:
            low = middle
        else:
            high = middle
        if high / low < 1.0 + 1e-9:
            break
    return float(math.sqrt(low * high))


def noise_power(frequency, density, f_high, f_low=NOISE_FROM_HZ):
    """Integral of density^2 (V^2/Hz) from f_low to f_high, log-log interpolated at the ends."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if np.any(np.diff(frequency) <= 0.0) or np.any(density <= 0.0):
        raise BlockError("the noise spectrum is not a positive density on rising frequencies")
    if not frequency[0] <= f_low < f_high <= frequency[-1]:
        raise BlockError(f"{f_low:g} Hz to {f_high:g} Hz is outside the spectrum "
                         f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    grid = np.geomspace(f_low, f_high, 2000)
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.trapezoid(psd, grid))


def sampled_variance(frequency, density, band=V1_NOISE_BAND, fallen_db=FALLEN_DB):
    """Integral of density^2 over band, whose top must lie past the plateau of the density.

    The sample is the node voltage seen through C_s2 and its two switches,
    whose bandwidth (1.1 pF behind two switches of at most 1 kohm each) is
    at least 70 MHz and a few hundred MHz at their usual resistance, so the
    node density well above it does not reach the sample. The density at
    the top of the band must be fallen_db below its peak in the band.
    """
    low, high = band
    variance = noise_power(frequency, density, high, low)
    inside = (frequency >= low) & (frequency <= high)
    peak = float(np.max(density[inside] ** 2))
    top = float(np.exp(np.interp(math.log(high), np.log(frequency), np.log(density ** 2))))
    if 10.0 * math.log10(peak / top) < fallen_db:
        raise BlockError(f"the noise density has not fallen away at {high:g} Hz: "
                         f"{10.0 * math.log10(peak / top):.1f} dB below its peak, not {fallen_db:g} dB")
    return variance


def vcm_impedance(resistance=R_VCM, capacitance=C_VCM, frequency=F_EXC):
    """The bench's vcm source, R to the reference with C to ground."""
    return resistance / (1.0 + 2j * math.pi * frequency * resistance * capacitance)


# ======================================================================
# Capacitor array mismatch
# ======================================================================

PLATES = {("ci_top", "ci_bot"): "c_i1", ("fb_top", "fb_bot"): "c_fb", ("dac_top", "dac_bot"): "c_dac"}


def _microns(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(u)?", word.lower())
    if not match:
        raise BlockError(f"'{word}' is not a length")
    value = float(match[1])
    return value if match[2] else value * 1e6


def array_areas(netlist_text, cell="caps_int1"):
    """Total cap_cmim area in um^2 of C_I1, C_fb and C_dac in the netlist's caps_int1."""
    inside, seen, areas = False, False, {name: 0.0 for name in PLATES.values()}
    for line in cpu.logical_lines(netlist_text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            seen = seen or inside
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or not keyword.startswith("x") or "cap_cmim" not in [word.lower() for word in words]:
            continue
        nodes = tuple(word.lower() for word in words[1:3])
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        name = PLATES.get(nodes) or PLATES.get(nodes[::-1])
        if name is None:
            continue
        if "w" not in settings or "l" not in settings:
            raise BlockError(f"{cell}: '{line.strip()}' has no w or l")
        count = int(settings.get("m", "1"))
        areas[name] += count * _microns(settings["w"]) * _microns(settings["l"])
    if not seen:
        raise BlockError(f"the netlist has no subcircuit {cell}")
    for name, area in areas.items():
        if area <= 0.0:
            raise BlockError(f"{cell}: no cap_cmim of {name}")
    return areas


def ratio_sigma(area_a, area_b, coefficient=MIM_MISMATCH):
    """Relative sigma of the ratio of two capacitors of independent mismatch."""
    if area_a <= 0.0 or area_b <= 0.0:
        raise BlockError("a capacitor area is not positive")
    return coefficient * math.sqrt(1.0 / area_a + 1.0 / area_b)


# ======================================================================
# Parameters
# ======================================================================

def check(parameters):
    """Every key of the parameter file, each a finite number (corner a name, C_xin four)."""
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise BlockError(f"missing {', '.join(missing)}")
    for key in KEYS:
        value = parameters[key]
        if key == "corner":
            if not isinstance(value, str) or not value:
                raise BlockError(f"corner is {value!r}")
        elif key == "c_xin_chip_f":
            if len(value) != 4 or not all(math.isfinite(item) and item > 0.0 for item in value):
                raise BlockError(f"c_xin_chip_f is {value!r}")
        elif not math.isfinite(value):
            raise BlockError(f"{key} is {value!r}")
    return parameters


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


@contextlib.contextmanager
def deck(name):
    """Name the deck in any error of its run or fit."""
    try:
        yield
    except BlockError as error:
        raise BlockError(f"deck {name}: {error}") from None


def progress(text):
    print(text, file=sys.stderr, flush=True)


def block_runs(folder, header, netlist):
    """Run every deck; {deck: figures}, {deck: (iterations, cpu seconds)}."""
    results, costs = {}, {}
    for name in DECK_FIGURES:
        with deck(name):
            values, count, cpu = run_deck(name, folder, header, netlist)
        results[name], costs[name] = values, (count, cpu)
        progress(f"blocks: {name:12s} {count:8d} iterations {cpu:7.1f} s")
    return results, costs


def phase_falls(time, ph1, ph2, half, cycle=0):
    """Falls of the xin reset and transfer phases (ph1e and ph2e) after the clk rise of a cycle.

    The run's clk rises at t = 0. The input stage's window runs from the
    one fall to the other.
    """
    rise = cycle * PERIOD
    t_phi1 = crossing(time, ph1, half, "fall", after=rise + 0.2e-6) - rise
    t_phi2 = crossing(time, ph2, half, "fall", after=rise + 0.45e-6) - rise
    if not t_phi1 < 0.35e-6 < t_phi2 < 0.6e-6:
        raise BlockError(f"phase falls at {t_phi1:g} s and {t_phi2:g} s after the clk rise "
                         f"of cycle {cycle} are not in that cycle")
    return t_phi1, t_phi2


def transfer(time, wave, phase, early, half, after=0.0):
    """Settling of an integrator in one transfer phase, with the window it has.

    The final value is read settle.READ_AHEAD before the early copy of the phase
    falls, ahead of its complement's rise, which already begins to open the
    switches that the early phase drives. An unsettled response is matched
    over the model's window, rise to fall of the phase.
    """
    rise = crossing(time, phase, half, "rise", after=after)
    fall = crossing(time, phase, half, "fall", after=rise)
    sample = crossing(time, early, half, "fall", after=rise) - settle.READ_AHEAD
    result = settling(time, wave, rise, sample, window=fall - rise)
    result["window_s"] = fall - rise
    return result


def parameters(folder, env, results):
    """The parameter file of the corner from the block runs in folder.

    ota1_noise_v2 is an estimate: the open-loop input-referred density of
    OTA1 in phi2 integrated from 1 kHz to 1/(2 pi int1_tau_s), because
    ngspice has no periodic noise analysis. v1_noise_v2 is an estimate in
    the same way: integrator 2 takes v1 = 2 (vcm - v1n) as one sample of
    v1n at the end of phi2 and one at the end of phi1, so it is the sum of
    the closed-loop densities of vcm - v1n in the two held phases, each
    integrated from 100 kHz to 1 GHz. Below 100 kHz the density rises as
    flicker, which stays near DC once sampled and never folds onto fs/4.
    Above, it is flat to about 10 MHz and falls away before 1 GHz, so the
    integral is the variance of a white sample whose folded density at
    fs/4 is the run's.
    z_sum is v(xin) - v(vcm) over the current through the transfer switch,
    so it holds the switch and the summing node but not the capacitance on
    xin, which c_xin_chip_f gives.
    """
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2.0
    caps, gain, zsum, cxin = (results[name] for name in ("caps", "ota_gain", "z_sum", "c_xin"))

    with deck("clkgen"):
        time, (ph1e, ph2e) = load_waveform(folder / DECK_FILES["clkgen"], 2)
        t_phi1_fall, t_phi2_fall = phase_falls(time, ph1e, ph2e, half, cycle=CLKGEN_CYCLE)

    # integrator 1 in phi2 of the first cycle, integrator 2 in phi1
    with deck("int1_settle"):
        time, (v1, ph2, ph2e) = load_waveform(folder / DECK_FILES["int1_settle"], 3)
        int1 = transfer(time, v1, ph2, ph2e, half, after=0.1e-6)
    with deck("int2_settle"):
        time, (v2, ph1, ph1e) = load_waveform(folder / DECK_FILES["int2_settle"], 3)
        int2 = transfer(time, v2, ph1, ph1e, half)

    # OTA1 noise to the closed-loop bandwidth of integrator 1
    with deck("ota_noise"):
        frequency, (density,) = load_waveform(folder / DECK_FILES["ota_noise"], 1)
        noise = noise_power(frequency, density, 1.0 / (2.0 * math.pi * int1["tau_s"]))

    # closed-loop noise of v1 = 2 (vcm - v1n), one sample in each phase
    with deck("v1_noise"):
        frequency, (phi2, phi1) = load_waveform(folder / DECK_FILES["v1_noise"], 2)
        v1_noise = sampled_variance(frequency, phi2) + sampled_variance(frequency, phi1)

    with deck("caps"):
        areas = array_areas(Path(env["SIGNOFF_NETLIST"]).read_text())
    z_vcm = vcm_impedance()

    return check({
        "corner":              env["SIGNOFF_CORNER"],
        "temp_c":              float(env["SIGNOFF_TEMP"]),
        "vdd_v":               vdd,
        "mim_scale":           caps["c_off_f"] / C_OFF_DESIGN,
        "c_dac_f":             caps["c_dac_f"],
        "c_i1_f":              caps["c_i1_f"],
        "c_fb_f":              caps["c_fb_f"],
        "c_s2_f":              caps["c_s2_f"],
        "c_i2_f":              caps["c_i2_f"],
        "ota1_gain_db":        gain["ota1_gain_db"],
        "ota2_gain_db":        gain["ota2_gain_db"],
        "int1_tau_s":          int1["tau_s"],
        "int1_slew_v_per_s":   int1["slew_v_per_s"],
        "int1_window_s":       int1["window_s"],
        "int2_tau_s":          int2["tau_s"],
        "int2_slew_v_per_s":   int2["slew_v_per_s"],
        "int2_window_s":       int2["window_s"],
        "z_sum_re_ohm":        zsum["z_sum_re_ohm"],
        "z_sum_im_ohm":        zsum["z_sum_im_ohm"],
        "c_xin_chip_f":        [cxin[f"c_xin_pos{k}_f"] for k in range(4)],
        "t_phi1_fall_s":       t_phi1_fall,
        "t_phi2_fall_s":       t_phi2_fall,
        "comparator_offset_v": results["comparator"]["comparator_offset_v"],
        "ota1_noise_v2":       noise,
        "v1_noise_v2":         v1_noise,
        "z_vcm_re_ohm":        z_vcm.real,
        "z_vcm_im_ohm":        z_vcm.imag,
        "c_fb_sigma_rel":      ratio_sigma(areas["c_fb"], areas["c_i1"]),
        "c_dac_sigma_rel":     ratio_sigma(areas["c_dac"], areas["c_i1"]),
    })


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.blocks")
    parser.add_argument("output", type=Path, help="parameter file to write (JSON)")
    args = parser.parse_args(argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"]) / "blocks"
        folder.mkdir(parents=True, exist_ok=True)
        results, _ = block_runs(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        values = parameters(folder, env, results)
    except (BlockError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    args.output.write_text(json.dumps(values, indent=2, allow_nan=False) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
