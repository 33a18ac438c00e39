# ----------------------------------------------------------------------
# soa.py  device voltages against the sg13_hv model cards
# ----------------------------------------------------------------------
import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

CARD      = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
PERIOD    = 500e-9
WAIT      = 12e-6                    # start-up wait of the power window
STATIC    = 0.9                      # share of the cycles that counts as static
HELD      = 0.1                      # share of the cycles for the held level

# quantity, card limit, the two terminals whose difference it is
QUANTITIES = (
    ("vgs", "VGS_MAX", "G", "S"),
    ("vgd", "VGD_MAX", "G", "D"),
    ("vds", "VDS_MAX", "D", "S"),
    ("vgb", "VGB_MAX", "G", "B"),
    ("vsb", "VSB_MAX", "S", "B"),
    ("vdb", "VDB_MAX", "D", "B"),
)

DEVICE = re.compile(r"^n\.(?P<path>.+)\.nsg13_hv_(?P<kind>nmos|pmos)#(?P<node>[A-Za-z]+)$")
KIT_LINE = re.compile(r"OSDI\(debug\) n\.(?P<path>\S+)\.nsg13_hv_(?:nmos|pmos): \S+ "
                      r"V(?P<quantity>gs|gd|ds|gb|sb|db)=(?P<value>\S+) has exceeded")


class SoaError(ValueError):
    pass


# ======================================================================
# Inputs
# ======================================================================

def read_raw(path):
    """Real vectors of an ngspice binary raw file, by name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SoaError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    count = points = None
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Flags" and "real" not in value:
            raise SoaError(f"{path}: not a real analysis ({value.strip()})")
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            for entry in header[number + 1:number + 1 + (count or 0)]:
                fields = entry.split()
                if len(fields) < 3:
                    raise SoaError(f"{path}: garbled variable line '{entry}'")
                name = fields[1]
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
            break
    if not count or not points or len(names) != count:
        raise SoaError(f"{path}: header gives no variables or points")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SoaError(f"{path}: {len(body)} bytes of data for {count} x {points} values")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SoaError(f"{path}: values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def card_limits(path):
    """SOA limits of the hv cards; every card must give the same values."""
    text = Path(path).read_text()
    limits = {}
    for name in sorted({item[1] for item in QUANTITIES}):
        values = {float(value) for value in re.findall(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)}
        if len(values) != 1:
            raise SoaError(f"{path}: {name} is {sorted(values) or 'missing'}")
        limits[name] = values.pop()
    if not re.search(r"\bSWSOA\s*=", text):
        raise SoaError(f"{path}: the cards have no SWSOA switch")
    return limits


def kit_reports(path):
    """(device, quantity) pairs that the kit's check printed, with the largest value."""
    found = {}
    with open(path, errors="replace") as log:
        for line in log:
            if "OSDI(debug)" not in line:
                continue
            match = KIT_LINE.search(line)
            if not match:
                continue
            key = (match["path"], "v" + match["quantity"])
            value = abs(float(match["value"]))
            found[key] = max(found.get(key, 0.0), value)
    return found


def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


class Netlist:
    """Instances of a flat deck and its subcircuits, for hierarchical paths."""

    def __init__(self, texts):
        self.cells = {"": []}
        self.ports = {}
        current = ""
        for text in texts:
            for line in _lines(text):
                words = line.lower().split()
                if words[0] == ".subckt":
                    current = words[1]
                    self.cells[current] = []
                    self.ports[current] = [word for word in words[2:] if "=" not in word]
                elif words[0] == ".ends":
                    current = ""
                elif words[0].startswith("x"):
                    self.cells.setdefault(current, []).append(words)

    def _find(self, cell, name):
        for words in self.cells.get(cell, []):
            if words[0] == name:
                return words
        raise SoaError(f"no instance {name} in {cell or 'the deck'}")

    def device(self, path):
        """(terminal nets as ngspice names them, W in um, L in um) of one device."""
        cell, prefix, nets = "", "", {}
        parts = path.lower().split(".")
        for part in parts[:-1]:
            words = self._find(cell, part)
            nodes = [word for word in words[1:] if "=" not in word]
            child = nodes.pop()
            if len(nodes) != len(self.ports.get(child, ())):
                raise SoaError(f"{part}: {len(nodes)} nodes for subcircuit {child}")
            outer = [self._net(node, prefix, nets) for node in nodes]
            nets = dict(zip(self.ports[child], outer))
            cell, prefix = child, prefix + part + "."
        words = self._find(cell, parts[-1])
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or not nodes[4].startswith("sg13_hv_"):
            raise SoaError(f"{path}: not a four-terminal sg13_hv device")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width, length = (_micron(values[key]) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise SoaError(f"{path}: no plain w and l") from None
        return [self._net(node, prefix, nets) for node in nodes[:4]], width, length

    @staticmethod
    def _net(node, prefix, nets):
        if node in nets:
            return nets[node]
        return node if node in ("0", "gnd") or not prefix else prefix + node


def _micron(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


# ======================================================================
# Check
# ======================================================================

def devices(vectors, netlist):
    """Terminal voltages of each hv MOS device that the run saved, by instance path.

    The drain, source and bulk nodes of the PSP model collapse onto the
    terminals, so the saved internal nodes #di, #si and #bp sit near 0 V and
    only the terminal nets give the device voltages.
    """
    paths = {}
    for name in vectors:
        match = DEVICE.match(name)
        if match:
            paths[match["path"]] = match["kind"]
    found = {}
    for path, kind in paths.items():
        nets, width, length = netlist.device(path)
        nodes = {}
        for terminal, net in zip("DGSB", nets):
            if net in ("0", "gnd"):
                nodes[terminal] = np.zeros_like(vectors["time"])
            elif net in vectors:
                nodes[terminal] = vectors[net]
            else:
                raise SoaError(f"{path}: net {net} was not saved")
        found[path] = {"kind": kind, "nodes": nodes, "w_um": width, "l_um": length}
    return found


def phase(vectors, index):
    """Phase of the clock at one time point."""
    high = 0.5 * vectors["vdd"][index]
    if vectors["xdut.ph1"][index] > high:
        return "phi1"
    if vectors["xdut.ph2"][index] > high:
        return "phi2"
    return "gap"


def held(value, step, share=HELD):
    """Level that the value reaches or passes for the given share of the time."""
    order = np.argsort(value)[::-1]
    reached = np.cumsum(step[order]) / step.sum()
    return float(value[order][min(np.searchsorted(reached, share), len(order) - 1)])


def when(share, after_wait):
    if share >= STATIC:
        return "static"
    if share >= 0.01:
        return "each cycle"
    return "edges" if after_wait else "start-up"


def check(vectors, limits, netlist, wait=WAIT):
    """One row for every device quantity beyond its card limit."""
    time = vectors.get("time")
    if time is None or len(time) < 2 or np.any(np.diff(time) < 0):
        raise SoaError("no rising time vector")
    for name in ("vdd", "xdut.ph1", "xdut.ph2"):
        if name not in vectors:
            raise SoaError(f"no vector {name}")
    found = devices(vectors, netlist)
    if not found:
        raise SoaError("no sg13_hv device nodes in the run")

    step = np.diff(time)
    cycles = time[1:] >= wait
    span = step[cycles].sum()
    if span <= 0:
        raise SoaError(f"the run ends before the wait of {wait * 1e6:g} us")

    rows = []
    for path in sorted(found):
        nodes = found[path]["nodes"]
        for quantity, limit_name, plus, minus in QUANTITIES:
            value = np.abs(nodes[plus] - nodes[minus])
            limit = limits[limit_name]
            peak = int(np.argmax(value))
            if value[peak] <= limit:
                continue
            beyond = (value[1:] > limit) & (value[:-1] > limit)
            share = step[beyond & cycles].sum() / span
            rows.append({
                "device": path,
                "kind": found[path]["kind"],
                "w_um": found[path]["w_um"],
                "l_um": found[path]["l_um"],
                "quantity": quantity,
                "limit_v": limit,
                "peak_v": float(value[peak]),
                "excess_v": float(value[peak] - limit),
                "held_v": held(value[1:][cycles], step[cycles]),
                "time_us": float(time[peak] * 1e6),
                "cycle_ns": float((time[peak] % PERIOD) * 1e9),
                "phase": phase(vectors, peak),
                "share_pct": float(100.0 * share),
                "when": when(share, bool(np.any(value[1:][cycles] > limit))),
            })
    return rows, len(found)


# ======================================================================
# Report
# ======================================================================

FIELDS = ("device", "kind", "w_um", "l_um", "quantity", "limit_v", "peak_v", "excess_v",
          "held_v", "time_us", "cycle_ns", "phase", "share_pct", "when", "kit")


def write_csv(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def summary(rows):
    """RST table with one row per device: each quantity beyond its card, worst first."""
    devices = {}
    for row in rows:
        devices.setdefault(row["device"], []).append(row)
    lines = [".. csv-table::",
             '   :header: "device", "type", "W/L (um)", "peak over the card, held over (V)", '
             '"worst at", "kind"',
             "   :widths: 22, 6, 8, 40, 16, 8", ""]
    for device in sorted(devices):
        items = sorted(devices[device], key=lambda row: -float(row["excess_v"]))
        worst = items[0]
        beyond = " ".join(
            f"{row['quantity']} +{float(row['excess_v']):.2f}"
            f"/{max(float(row['held_v']) - float(row['limit_v']), 0.0):.2f}"
            for row in items)
        lines.append(
            f'   "{device}", "{worst["kind"]}", '
            f'"{float(worst["w_um"]):g}/{float(worst["l_um"]):g}", "{beyond}", '
            f'"{float(worst["time_us"]):.3f} us, {worst["phase"]}", "{worst["when"]}"')
    return "\n".join(lines) + "\n"


def read_csv(path):
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    for row in rows:
        missing = [key for key in FIELDS if key not in row or (row[key] == "" and key != "kit")]
        if missing:
            raise SoaError(f"{path}: row without {', '.join(missing)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.soa")
    parser.add_argument("rundir", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--raw", default="soa.raw")
    parser.add_argument("--log", default="run.log", help="deck log with the kit's SOA lines")
    parser.add_argument("--summary", type=Path, help="write the RST table of RUNDIR/soa.csv here")
    parser.add_argument("--card", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CARD)
    args = parser.parse_args(argv)
    if args.rundir is None:
        parser.error("no run folder and no SIGNOFF_DIR")

    if args.summary:
        try:
            text = summary(read_csv(args.rundir / "soa.csv"))
        except (OSError, SoaError) as error:
            print(f"soa: {error}", file=sys.stderr)
            return 1
        args.summary.parent.mkdir(parents=True, exist_ok=True)
        args.summary.write_text(text)
        return 0

    try:
        limits = card_limits(args.card)
        vectors = read_raw(args.rundir / args.raw)
        netlist = Netlist([(args.rundir / name).read_text() for name in ("run.sp", "cells.spice")])
        rows, count = check(vectors, limits, netlist)
        kit = kit_reports(args.rundir / args.log) if (args.rundir / args.log).exists() else None
        kit = kit or None
    except (OSError, SoaError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1

    for row in rows:
        row["kit"] = "" if kit is None else ("yes" if (row["device"], row["quantity"]) in kit else "no")
    write_csv(args.rundir / "soa.csv", rows)

    print(f"soa_devices_checked = {count}")
    print(f"soa_devices_beyond = {len({row['device'] for row in rows})}")
    for quantity, _, _, _ in QUANTITIES:
        print(f"soa_{quantity}_devices = {sum(row['quantity'] == quantity for row in rows)}")
    if rows:
        worst = max(rows, key=lambda row: row["excess_v"])
        print(f"soa_worst_excess_v = {worst['excess_v']:.4g}")
    if kit is not None:
        measured = {(row["device"], row["quantity"]) for row in rows}
        print(f"soa_kit_pairs = {len(kit)}")
        print(f"soa_kit_pairs_not_in_waveforms = {len(set(kit) - measured)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
