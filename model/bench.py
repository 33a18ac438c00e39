# ----------------------------------------------------------------------
# bench.py  model and agreement command benches
# ----------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from meas import output
from model import figures, params as parameters, transistor

ROOT = Path(__file__).resolve().parents[1]
SENSOR = ROOT / "benches" / "sensor.spice"
THETA = re.compile(r"(?m)^\.param\s+theta_deg\s*=\s*([-+0-9.eE]+)\s*$")


# ======================================================================
# Inputs of a run
# ======================================================================

def bench_theta_deg(path=SENSOR):
    """The excitation phase that the benches' sensor file sets."""
    found = THETA.findall(Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one '.param theta_deg = number', found {len(found)}")
    return float(found[0])


def signoff_files():
    """Run folder, corner header and cells that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise ValueError(f"not run by signoff: {', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def block_parameters(folder):
    """Run the block decks of this corner and read the parameter file they give."""
    path = Path(folder) / "params.json"
    path.unlink(missing_ok=True)
    done = subprocess.run([sys.executable, "-m", "model.blocks", str(path)], cwd=ROOT)
    if done.returncode:
        raise ValueError(f"the block runs failed with exit status {done.returncode}")
    return parameters.load(path)


# ======================================================================
# Benches
# ======================================================================

def model_figures(folder, theta_deg):
    """SNDR, ratiometric error and the model's own figures at this corner."""
    return figures.all_figures(block_parameters(folder), theta_deg)


def agreement_figures(folder, header, netlist, theta_deg, dc=1.0, cycles=figures.WORD_CYCLES):
    """State-corrected i of the model against one transistor run, tracking sensor at dc."""
    model = figures.tracking_i(block_parameters(folder), dc, theta_deg, cycles)
    measured, iterations = transistor.run(Path(folder) / "tracking", header, netlist, dc, cycles)
    return {
        "agree_pct_fs": figures.agree_pct_fs(model, measured),
        "i_model": model,
        "i_transistor": measured,
        "tracking_iterations": iterations,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("bench", choices=("model", "agreement"))
    args = parser.parse_args(argv)

    def compute():
        folder, header, netlist = signoff_files()
        theta = bench_theta_deg()
        if args.bench == "model":
            return model_figures(folder, theta)
        return agreement_figures(folder, header, netlist, theta)

    return output.report(compute)


if __name__ == "__main__":
    sys.exit(main())
