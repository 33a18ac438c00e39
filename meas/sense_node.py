# ----------------------------------------------------------------------
# sense_node.py  sense-node loss kappa from the falls of phi2
# ----------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import output

OMEGA     = 2.0 * math.pi * 500e3
MIN_FALLS = 8


def load_falls(path):
    """Rows of time, summing-node voltage less vcm, branch current and v1 at each fall of phi2."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 4:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected time vx i v1")
    if len(table) < MIN_FALLS:
        raise ValueError(f"{path}: {len(table)} falls of phi2, at least {MIN_FALLS} needed")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return table


def load_capacitance(path):
    fields = Path(path).read_text().split()
    if len(fields) != 1:
        raise ValueError(f"{path}: expected one number, found {len(fields)} fields")
    try:
        value = float(fields[0])
    except ValueError:
        raise ValueError(f"{path}: '{fields[0]}' is not a number") from None
    if not 1e-12 < value < 1e-11:
        raise ValueError(f"{path}: C_xin of {value:g} F is outside 1 pF to 10 pF")
    return value


def kappa(falls, c_xin):
    """kappa = C_xin dvx/di, with the offset and the finite-gain term v1/A fitted apart."""
    _, vx, current, v1 = falls.T
    if np.ptp(current) <= 0.0:
        raise ValueError("the branch current does not change between the falls of phi2")
    # vx = a + b i + c v1
    design = np.column_stack((np.ones_like(vx), current, v1))
    coefficients, _, rank, _ = np.linalg.lstsq(design, vx, rcond=None)
    if rank < 3:
        raise ValueError("the branch current and v1 cannot be told apart at the falls of phi2")
    offset, slope, gain_term = coefficients
    value = c_xin * slope
    return {
        "kappa_ns": value * 1e9,
        "w_kappa_pct": OMEGA * value * 100.0,
        "vx_offset_mv": offset * 1e3,
        "vx_per_v1_uv": gain_term * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.sense_node")
    parser.add_argument("rundir", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    if args.rundir is None:
        parser.error("no RUNDIR and no $SIGNOFF_DIR")
    return output.report(lambda: kappa(load_falls(args.rundir / "falls.txt"),
                                       load_capacitance(args.rundir / "cxin.txt")))


if __name__ == "__main__":
    sys.exit(main())
