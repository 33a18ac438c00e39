# ----------------------------------------------------------------------
# cpu.py  Newton iterations per simulated microsecond
# ----------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

DECK      = "benches/tracking.sp"
CONFIG    = "signoff/elebpsd.toml"
CORNERS   = ("tt", "ss_cold", "ff_hot")
WINDOW_US = 16.0
DEVICES   = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(.*\buic\b.*)$", re.IGNORECASE | re.MULTILINE)
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)
ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)
REJECTED = re.compile(r"^\s*Rejected timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)


class CountError(ValueError):
    pass


# ======================================================================
# Deck and netlist
# ======================================================================

WAIT = re.compile(r"^\.param\s+wait_cycles\s*=\s*(\d+)\s*$", re.MULTILINE)
CYCLE_US = 0.5


def wait_us(text):
    """The deck's start-up wait in microseconds, from its wait_cycles parameter."""
    found = WAIT.findall(text)
    if len(found) != 1:
        raise CountError(f"expected one '.param wait_cycles = N' line, found {len(found)}")
    return int(found[0]) * CYCLE_US


def cut_deck(text, stop_us):
    """The deck's transient stopped at stop_us, with the counts printed after it."""
    matches = list(TRAN.finditer(text))
    if len(matches) != 1:
        raise CountError(f"expected one 'tran ... uic' line, found {len(matches)}")
    match = matches[0]
    control_end = text.find(".endc", match.end())
    if control_end < 0:
        raise CountError("no .endc after the tran line")
    return (text[:match.start()] + f"{match.group(1)}{stop_us:g}u{match.group(3)}\n"
            + "rusage all\n" + text[control_end:])


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def device_count(texts, top=None):
    """PSP instances below the top level of the given netlists, subcircuits expanded."""
    subckts, top_level, current = {}, [], None
    for line in logical_lines("\n".join(texts)):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CountError(f"'.subckt' without a name: '{line.strip()}'")
            current = words[1].lower()
            subckts[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise CountError(f"instance without a model: '{line.strip()}'")
            (subckts[current] if current else top_level).append(nodes[-1].lower())

    memo = {}

    def count(name, trail=()):
        if name in DEVICES:
            return 1
        if name not in subckts:
            return 0
        if name in trail:
            raise CountError(f"subcircuit {name} instantiates itself")
        if name not in memo:
            memo[name] = sum(count(child, trail + (name,)) for child in subckts[name])
        return memo[name]

    roots = top_level if top is None else [top.lower()]
    total = sum(count(name) for name in roots)
    if total == 0:
        raise CountError("no PSP instance in the netlist")
    return total


def log_counts(text):
    """(iterations, accepted, rejected) from the rusage lines of an ngspice log."""
    values = []
    for label, pattern in (("Total iterations", ITERATIONS), ("Accepted timepoints", ACCEPTED),
                           ("Rejected timepoints", REJECTED)):
        found = pattern.findall(text)
        if len(found) != 1:
            raise CountError(f"expected one '{label} = N' line, found {len(found)}")
        values.append(int(found[0]))
    return tuple(values)


def window(short, long, devices, window_us=WINDOW_US):
    """Counts of the window between the two runs, as the difference of their totals."""
    iterations = long[0] - short[0]
    if iterations <= 0:
        raise CountError(f"the longer run took {long[0]} iterations, the shorter {short[0]}")
    return {
        "iterations": iterations,
        "accepted": long[1] - short[1],
        "rejected": long[2] - short[2],
        "iterations_per_us": iterations / window_us,
        "evaluations_per_us": iterations * devices / window_us,
    }


def spread(results, reference="tt"):
    """Each corner's evaluations per microsecond over the reference corner's, in %."""
    if reference not in results:
        raise CountError(f"no {reference} run")
    base = results[reference]["evaluations_per_us"]
    return {corner: 100.0 * (value["evaluations_per_us"] / base - 1.0)
            for corner, value in results.items()}


# ======================================================================
# Runs
# ======================================================================

def _run(root, config, bench, corner, dc, out):
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--at", f"dc={dc:g}", "--samples", "0", "--out", str(out)]
    with open(f"{out}.log", "w") as log:
        subprocess.run(command, cwd=root, stdout=log, stderr=subprocess.STDOUT, check=False)
    logs = sorted(Path(out).glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise CountError(f"{bench} at {corner}: {len(logs)} run logs under {out}")
    folder = logs[0].parent
    text = logs[0].read_text(errors="replace")
    if "timestep too small" in text.lower():
        raise CountError(f"{bench} at {corner}: timestep too small, see {logs[0]}")
    netlist = [(folder / name).read_text() for name in ("run.sp", "cells.spice") if (folder / name).exists()]
    return log_counts(text), device_count(netlist)


def measure(root, out, start_us, corners=CORNERS, dc=0.75, window_us=WINDOW_US, jobs=None):
    root, out = Path(root).resolve(), Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    deck = (root / DECK).read_text()
    stops = {"wait": start_us, "window": start_us + window_us}
    benches = []
    for name, stop in stops.items():
        path = out / f"cpu_{name}.sp"
        path.write_text(cut_deck(deck, stop))
        benches.append(f'[[bench]]\nname    = "cpu_{name}"\ndeck    = "{path}"\nminutes = 60\n')
    config = out / "cpu.toml"
    config.write_text(f'include = "{CONFIG}"\nname    = "cpu"\n\n' + "\n".join(benches))

    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or len(corners) * 2) as pool:
        for corner in corners:
            for name in stops:
                tasks[corner, name] = pool.submit(_run, root, config, f"cpu_{name}", corner, dc,
                                                  out / f"{corner}_{name}")
    results = {}
    for corner in corners:
        (short, devices), (long, devices_long) = (tasks[corner, name].result() for name in stops)
        if devices != devices_long:
            raise CountError(f"{corner}: {devices} and {devices_long} PSP instances in the two runs")
        results[corner] = dict(window(short, long, devices, window_us), devices=devices)
    return results


def report(results, start_us, window_us=WINDOW_US):
    lines = [f"window {start_us:g} us to {start_us + window_us:g} us of {DECK}, one thread a run",
             f"{'corner':<8} {'iterations':>10} {'accepted':>9} {'rejected':>9} {'per us':>8} "
             f"{'devices':>8} {'evaluations/us':>15} {'vs tt':>7}"]
    for corner, delta in spread(results).items():
        value = results[corner]
        lines.append(f"{corner:<8} {value['iterations']:>10d} {value['accepted']:>9d} {value['rejected']:>9d} "
                     f"{value['iterations_per_us']:>8.0f} {value['devices']:>8d} "
                     f"{value['evaluations_per_us']:>15.0f} {delta:>+6.1f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.cpu")
    parser.add_argument("--start-us", type=float, help="start of the window, default the deck's wait")
    parser.add_argument("--out", type=Path, default=Path("build/cpu"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    if "tt" not in args.corners:
        parser.error("the corners must include tt")
    try:
        if args.start_us is None:
            args.start_us = wait_us((Path.cwd() / DECK).read_text())
        if args.start_us <= 0:
            parser.error("--start-us must be positive")
        results = measure(os.getcwd(), args.out, args.start_us, args.corners)
    except (OSError, CountError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results, args.start_us))
    return 0


if __name__ == "__main__":
    sys.exit(main())
