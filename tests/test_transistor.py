# ----------------------------------------------------------------------
# test_transistor.py  tracking deck of the agreement bench
# ----------------------------------------------------------------------
import pytest

from model import transistor


def test_deck_reads_in_the_project_files():
    text = transistor.tracking_deck("/corner/header.spice", "/corner/cells.spice", 1.0, 64)
    lines = text.splitlines()

    # header and cells first, the run's parameters last
    assert lines[1] == '.include "/corner/header.spice"'
    assert lines[2] == '.include "/corner/cells.spice"'
    assert lines[-3:] == [".param dc = 1.0", ".param word_cycles = 64", ".end"]
    assert sum(line.strip().lower() == ".end" for line in lines) == 1

    # sensor, levels above the cells and decimator read in, none left to include
    assert "$ROOT" not in text.replace("$&", "")
    assert not [line for line in lines if line.lower().startswith(".include") and "corner" not in line]
    for name in (".subckt inmux", ".subckt int1", ".subckt int2", ".subckt elebpsd", "XCNX0"):
        assert name in text
    assert 'sim_args=["./iq_decimator.vvp"]' in text
    assert str(transistor.ROOT / "benches" / "rows.control") in text


def test_deck_without_a_decimator_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* title\nR1 a 0 1k\n.end\n")
    with pytest.raises(ValueError, match="decimator"):
        transistor.tracking_deck("h", "n", 1.0, 64, deck=deck)
