# ----------------------------------------------------------------------
# crossings.py  table of the block benches at the crossing corners
# ----------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs")

# block, bench, figure, low bound, high bound, source of the bound
FIGURES = (
    ("swtg",       "swtg",       "ron_0v5_ohm",             None,  1000,  "switch budget"),
    ("swtg",       "swtg",       "ron_1v5_ohm",             None,  1000,  "switch budget"),
    ("swtg",       "swtg",       "ron_2v5_ohm",             None,  1000,  "switch budget"),
    ("inmux",      "inmux",      "ron_xin_ohm",             None,  200,   "switch budget"),
    ("inmux",      "inmux",      "c_xin_spread_pf",         None,  None,  ""),
    ("ota",        "ota_ac",     "gain_db",                 60,    None,  "ota_gain"),
    ("ota",        "ota_ac",     "gbw_mhz",                 None,  None,  ""),
    ("int1, int2", "ota_loop",   "pm_deg",                  55,    None,  "ota_pm"),
    ("int1, int2", "ota_loop",   "cm_pm_deg",               55,    None,  "cmfb_pm"),
    ("int1",       "integrator", "settle_ns",               None,  200,   "integrator_settling"),
    ("clkgen",     "clkgen",     "gap_ph1_ph2_ns",          12,    22,    "non-overlap budget"),
    ("clkgen",     "clkgen",     "gap_ph2_ph1_ns",          12,    22,    "non-overlap budget"),
    ("clkgen",     "clkgen",     "fall_spacing_ns",         249.5, 250.5, "non-overlap budget"),
    ("comparator", "comparator", "decision_worst_1mv_ns",   None,  15,    "comparator budget"),
    ("comparator", "comparator", "sign_errors",             None,  0,     "bench"),
    ("bitreg",     "bitreg",     "hold_errors",             None,  0,     "bench"),
    ("bitreg",     "bitreg",     "ph1_to_q_ns",             None,  None,  ""),
    ("lshift",     "lshift",     "delay_worst_ns",          None,  None,  ""),
    ("lshift",     "lshift",     "out_high_below_vddd_mv",  None,  None,  ""),
    ("dac",        "dac",        "settle_worst_ns",         None,  None,  ""),
)

FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)\s*$")
SIGN = re.compile(r"^q_(?P<sign>[pm])\d+mv_after_\w+_cycle\d+$")


class CrossingError(ValueError):
    pass


# ======================================================================
# Run output
# ======================================================================

def bench_figures(text):
    """Figures that a bench echoes as 'name = number'; a garbled number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise CrossingError(f"'{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"'{line.strip()}' is not finite")
        found[match["name"]] = value
    return found


def sign_errors(found):
    """Comparator decisions of the wrong sign; every decision must be there."""
    decisions = {name: value for name, value in found.items() if SIGN.match(name)}
    if len(decisions) != 10:
        raise CrossingError(f"{len(decisions)} comparator decisions instead of 10")
    return float(sum(value != (1.0 if SIGN.match(name)["sign"] == "p" else 0.0)
                     for name, value in decisions.items()))


def run_log(root, corner, bench):
    path = root / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise CrossingError(f"no run log {path}")
    return path.read_text(errors="replace")


def collect(root, corners=CORNERS):
    """{(bench, figure): {corner: value}} for every figure of the table."""
    values = {}
    for corner in corners:
        for bench in sorted({row[1] for row in FIGURES}):
            found = bench_figures(run_log(root, corner, bench))
            if bench == "comparator":
                found["sign_errors"] = sign_errors(found)
            for _, row_bench, figure, *_ in FIGURES:
                if row_bench != bench:
                    continue
                if figure not in found:
                    raise CrossingError(f"{bench} at {corner} printed no {figure}")
                values.setdefault((bench, figure), {})[corner] = found[figure]
    return values


# ======================================================================
# Table
# ======================================================================

def misses(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"min {low:g}"
    if high is not None:
        return f"max {high:g}"
    return ""


def cell(value, low, high):
    text = f"{value:.4g}"
    return f"{text} (miss)" if misses(value, low, high) else text


def table(values, corners=CORNERS):
    """An RST list table and the (bench, figure, corner) entries that miss their bound."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - block", "     - bench", "     - figure", "     - limit", "     - from"]
    lines += [f"     - {corner}" for corner in corners]
    missed = []
    for block, bench, figure, low, high, source in FIGURES:
        row = values[(bench, figure)]
        lines += [f"   * - {block}", f"     - {bench}", f"     - {figure}",
                  f"     - {bound_text(low, high)}", f"     - {source}"]
        for corner in corners:
            lines.append(f"     - {cell(row[corner], low, high)}")
            if misses(row[corner], low, high):
                missed.append((bench, figure, corner))
    return "\n".join(lines) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.crossings")
    parser.add_argument("root", type=Path, help="out folder of the signoff sim run")
    parser.add_argument("--out", type=Path, required=True, help="RST table to write")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = tuple(args.corners.split(","))

    try:
        text, missed = table(collect(args.root, corners), corners)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    for bench, figure, corner in missed:
        print(f"crossings: {bench}.{figure} misses its bound at {corner}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
