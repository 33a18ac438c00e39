# ----------------------------------------------------------------------
# test_cpu.py  Newton counts and device counts of the cost window
# ----------------------------------------------------------------------
import pytest

from meas import cpu

RUSAGE = """Total iterations = {iterations}
Transient iterations = {iterations}
Transient timepoints = {total}
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
"""

NETLIST = """* two-level test netlist
.subckt pair a b vdd vss
XMN a b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP a b vdd vdd sg13_hv_pmos w=2u l=0.5u
+ ng=1 m=1
.ends
.subckt quad a b vdd vss
X1 a n vdd vss pair
X2 n b vdd vss pair
C1 a vss 1f
.ends
X1 in out vdd 0 quad
X2 out in vdd 0 pair
XR1 in 0 rppd w=0.5u l=10u
"""


def usage(iterations, accepted, rejected):
    return RUSAGE.format(iterations=iterations, total=accepted + rejected,
                         accepted=accepted, rejected=rejected)


# ----------------------------------------------------------------------
# Log and netlist
# ----------------------------------------------------------------------

def test_log_counts_reads_each_line():
    assert cpu.log_counts("noise\n" + usage(47080, 9419, 3153)) == (47080, 9419, 3153)


@pytest.mark.parametrize("text", [
    "",
    usage(47080, 9419, 3153).replace("Total iterations", "Total iteration"),
    usage(47080, 9419, 3153).replace("= 47080\n", "= 4.7e4\n", 1),
    usage(47080, 9419, 3153) + usage(1, 1, 1),
])
def test_log_counts_missing_garbled_or_twice_fails(text):
    with pytest.raises(cpu.CountError):
        cpu.log_counts(text)


def test_device_count_expands_hierarchy_and_continuations():
    # quad holds two pairs of two devices, plus one pair at the top
    assert cpu.device_count([NETLIST]) == 6
    assert cpu.device_count([NETLIST], top="quad") == 4


def test_device_count_of_empty_or_recursive_netlist_fails():
    with pytest.raises(cpu.CountError):
        cpu.device_count(["* nothing\nR1 a 0 1k\n"])
    with pytest.raises(cpu.CountError):
        cpu.device_count([".subckt loop a\nX1 a loop\n.ends\nX1 n loop\n"])


# ----------------------------------------------------------------------
# Deck cut
# ----------------------------------------------------------------------

DECK = """* deck
.control
set num_threads=1
save v(a)
tran 2n 180.2u 0 10n uic
linearize
meas tran x find v(a) at=1u
.endc
.end
"""


def test_cut_deck_stops_the_run_and_prints_counts():
    text = cpu.cut_deck(DECK, 26.0)
    assert "tran 2n 26u 0 10n uic\nrusage all\n.endc" in text
    assert "linearize" not in text and "180.2u" not in text
    assert text.startswith("* deck\n.control\nset num_threads=1\nsave v(a)\n")


@pytest.mark.parametrize("text", [DECK.replace(" uic", ""), DECK.replace(".endc\n", ""),
                                  DECK.replace("linearize", "tran 1n 2u 0 1n uic")])
def test_cut_deck_without_one_uic_run_or_endc_fails(text):
    with pytest.raises(cpu.CountError):
        cpu.cut_deck(text, 26.0)


# ----------------------------------------------------------------------
# Window and spread
# ----------------------------------------------------------------------

def test_window_is_the_difference_of_the_two_runs():
    value = cpu.window((10000, 2000, 500), (34000, 6800, 1700), devices=300, window_us=16.0)
    assert value["iterations"] == 24000
    assert value["accepted"] == 4800 and value["rejected"] == 1200
    assert value["iterations_per_us"] == pytest.approx(1500.0)
    assert value["evaluations_per_us"] == pytest.approx(450000.0)


def test_window_with_runs_swapped_fails():
    with pytest.raises(cpu.CountError):
        cpu.window((34000, 6800, 1700), (10000, 2000, 500), devices=300)


def test_spread_against_tt_in_both_orders():
    fast = {"evaluations_per_us": 500000.0}
    slow = {"evaluations_per_us": 550000.0}
    assert cpu.spread({"tt": fast, "ss_cold": slow})["ss_cold"] == pytest.approx(10.0)
    assert cpu.spread({"tt": slow, "ss_cold": fast})["ss_cold"] == pytest.approx(-100.0 / 11.0)
    with pytest.raises(cpu.CountError):
        cpu.spread({"ss_cold": slow})


def test_wait_is_read_from_the_deck_in_cycles():
    assert cpu.wait_us(".param dc = 0.75\n.param wait_cycles = 32\n") == pytest.approx(16.0)
    with pytest.raises(cpu.CountError):
        cpu.wait_us(".param wait = 32\n")
    with pytest.raises(cpu.CountError):
        cpu.wait_us(".param wait_cycles = 32\n.param wait_cycles = 40\n")
