# ----------------------------------------------------------------------
# transistor.py  tracking deck run inside a command bench
# ----------------------------------------------------------------------
import re
from pathlib import Path

from meas import figures, words
from model import blocks

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tracking.sp"
DECIMATOR = ROOT / "build" / "rtl" / "iq_decimator.vvp"

INCLUDE = re.compile(r"(?im)^\.include\s+['\"]?\$ROOT/(\S+?)['\"]?\s*$")
SIM_ARGS = re.compile(r'sim_args=\["[^"]*iq_decimator\.vvp"\]')


# ======================================================================
# Deck
# ======================================================================

def inline(path, root=ROOT, title=False):
    """A project file with its $ROOT includes read in, less its .end and, for a deck, its title."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines()):
        if number == 0 and title:
            continue
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line)
        if match:
            lines += inline(root / match[1], root).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def tracking_deck(header, netlist, dc, word_cycles, deck=DECK):
    """The tracking deck on the corner and cells that signoff gives, at dc and word_cycles.

    ngspice lowers the case of a path in sim_args, so the decimator is
    reached through a link in the run folder.
    """
    body = SIM_ARGS.sub('sim_args=["./iq_decimator.vvp"]', inline(deck, title=True))
    if "./iq_decimator.vvp" not in body:
        raise ValueError(f"{deck}: no decimator model to link")
    # the last .param of a name wins, as in a signoff run
    return "\n".join([
        "* tracking deck, transistor run of the agreement bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        body,
        f".param dc = {dc}",
        f".param word_cycles = {word_cycles}",
        ".end",
        "",
    ])


# ======================================================================
# Run
# ======================================================================

def run(folder, header, netlist, dc=1.0, word_cycles=64):
    """Run the tracking deck in folder; the state-corrected i of its word."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "iq_decimator.vvp"
    link.unlink(missing_ok=True)
    if not DECIMATOR.exists():
        raise ValueError(f"{DECIMATOR} is not built (make rtl)")
    link.symlink_to(DECIMATOR)
    deck = folder / "tracking.sp"
    deck.write_text(tracking_deck(header, netlist, dc, word_cycles))

    log = folder / "tracking.log"
    try:
        text, _ = blocks.simulate(deck, log)
    except blocks.BlockError as error:
        raise ValueError(f"tracking run: {error}") from None
    if "run stopped at" in text:
        raise ValueError(f"tracking run stopped early; see {log}")

    length = figures.word_cycles(folder / "word.txt")
    samples = words.load_samples(folder / "samples.txt", min_cycles=length + 2)
    return figures.tracking(samples, dc, 0, length)["i_corr"], blocks.iterations(text)

