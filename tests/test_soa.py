# ----------------------------------------------------------------------
# test_soa.py  SOA rows from synthetic raw files
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import soa

LIMITS = {"VGS_MAX": 3.0, "VGD_MAX": 3.0, "VGB_MAX": 3.0,
          "VDS_MAX": 3.0, "VDB_MAX": 1.6, "VSB_MAX": 1.6}

CARD = """.model sg13g2_hv_nmos_psp psp103va type=+1
+ SWSOA = 'SWSOA'
+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0
+ VDS_MAX = 3.0 VDB_MAX = 1.6 VSB_MAX = 1.6
.model sg13g2_hv_pmos_psp psp103va type=-1
+ SWSOA = 'SWSOA'
+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0
+ VDS_MAX = 3.0 VDB_MAX = 1.6 VSB_MAX = 1.6
"""


def write_raw(path, vectors, points=None):
    names = list(vectors)
    count = len(names)
    length = len(vectors["time"]) if points is None else points
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {count}", f"No. Points: {length}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name if name == 'time' else 'v(' + name + ')'}\t{kind}")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


DECK = """.subckt inv d g vdd vss
XMN d g vss vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends
.subckt quiet a vdd vss
XMP a a a vdd sg13_hv_pmos w=2u
+ l=0.5u
.ends
.subckt top vdd vss
XA drain gate vdd vss inv
XB mid vdd vss quiet
.ends
XDUT vdd vss top
"""


def run_vectors(gate_peak=3.6, drain_peak=3.6):
    """Two cycles after a short wait: an inverter NMOS and one quiet device."""
    time = np.linspace(0.0, 2e-6, 2001)
    ph1 = np.where((time % 500e-9) < 250e-9, 3.6, 0.0)
    drain = np.full_like(time, 1.0)
    drain[(time > 1.2e-6) & (time < 1.4e-6)] = drain_peak
    vectors = {"time": time, "vdd": np.full_like(time, 3.6), "vss": np.zeros_like(time),
               "xdut.ph1": ph1, "xdut.ph2": 3.6 - ph1,
               "xdut.gate": np.where(time < 1.6e-6, 0.0, gate_peak), "xdut.drain": drain,
               "xdut.mid": np.full_like(time, 2.1)}
    # internal nodes only mark which devices the run holds
    for path, kind in (("xdut.xa.xmn", "nmos"), ("xdut.xb.xmp", "pmos")):
        for node in ("di", "gp", "si", "bp"):
            vectors[f"n.{path}.nsg13_hv_{kind}#{node}"] = np.zeros_like(time)
    return vectors


NETLIST = soa.Netlist([DECK])


def test_known_rows(tmp_path):
    write_raw(tmp_path / "soa.raw", run_vectors())
    rows, count = soa.check(soa.read_raw(tmp_path / "soa.raw"), LIMITS, NETLIST, wait=1e-6)
    assert count == 2
    found = {(row["device"], row["quantity"]): row for row in rows}
    assert set(found) == {("xdut.xa.xmn", q) for q in ("vgs", "vgb", "vgd", "vds", "vdb")}
    gate = found[("xdut.xa.xmn", "vgs")]
    assert gate["excess_v"] == pytest.approx(0.6, abs=1e-9)
    assert gate["time_us"] == pytest.approx(1.601, abs=2e-3)
    assert gate["share_pct"] == pytest.approx(40.0, abs=0.5)
    drain = found[("xdut.xa.xmn", "vdb")]
    assert drain["excess_v"] == pytest.approx(2.0, abs=1e-9)
    assert drain["phase"] == "phi1"
    assert drain["when"] == "each cycle"
    assert drain["share_pct"] == pytest.approx(20.0, abs=0.5)
    assert drain["held_v"] == pytest.approx(3.6)
    assert gate["held_v"] == pytest.approx(3.6)
    assert found[("xdut.xa.xmn", "vds")]["held_v"] == pytest.approx(3.6)


def test_worst_in_both_orders():
    name = "xdut.drain"
    for first, second in ((2.0, 3.3), (3.3, 2.0)):
        vectors = run_vectors(drain_peak=1.0)
        time = vectors["time"]
        vectors[name] = np.where((time > 1.1e-6) & (time < 1.15e-6), first, vectors[name])
        vectors[name] = np.where((time > 1.7e-6) & (time < 1.75e-6), second, vectors[name])
        rows, _ = soa.check(vectors, LIMITS, NETLIST, wait=1e-6)
        drain = {row["quantity"]: row for row in rows}["vdb"]
        assert drain["peak_v"] == pytest.approx(3.3)
        assert drain["time_us"] == pytest.approx(1.101 if first > second else 1.701, abs=2e-3)


def test_quiet_run_has_no_rows(tmp_path):
    vectors = run_vectors(gate_peak=2.9, drain_peak=1.5)
    rows, _ = soa.check(vectors, LIMITS, NETLIST, wait=1e-6)
    assert rows == []


def test_card_limits(tmp_path):
    path = tmp_path / "card.lib"
    path.write_text(CARD)
    assert soa.card_limits(path) == LIMITS
    path.write_text(CARD.replace("VDB_MAX = 1.6 VSB_MAX = 1.6\n.model", "VDB_MAX = 3.0 VSB_MAX = 1.6\n.model"))
    with pytest.raises(soa.SoaError):
        soa.card_limits(path)
    path.write_text(CARD.replace("VGS_MAX", "VGX_MAX"))
    with pytest.raises(soa.SoaError):
        soa.card_limits(path)


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "soa.raw", run_vectors(), points=2002)
    with pytest.raises(soa.SoaError):
        soa.read_raw(tmp_path / "soa.raw")


def test_missing_node_fails(tmp_path):
    vectors = run_vectors()
    del vectors["xdut.mid"]
    with pytest.raises(soa.SoaError):
        soa.check(vectors, LIMITS, NETLIST, wait=1e-6)


def test_missing_raw_fails_the_post(tmp_path):
    card = tmp_path / "card.lib"
    card.write_text(CARD)
    assert soa.main([str(tmp_path), "--card", str(card)]) == 1


def test_kit_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(
        "OSDI(debug) n.xdut.xa.xmn.nsg13_hv_nmos: PSP103VA: Vds=3.6 has exceeded Vds_max=3\n"
        "OSDI(debug) n.xdut.xa.xmn.nsg13_hv_nmos: PSP103VA: Vds=4.1 has exceeded Vds_max=3\n"
        "OSDI(debug) n.xdut.xb.xmp.nsg13_hv_pmos: PSP103VA: Vgb=-3.2 has exceeded Vgb_max=3\n"
        "power = 1\n")
    assert soa.kit_reports(log) == {("xdut.xa.xmn", "vds"): 4.1, ("xdut.xb.xmp", "vgb"): 3.2}


def test_netlist_paths():
    assert NETLIST.device("xdut.xa.xmn") == (["xdut.drain", "xdut.gate", "vss", "vss"], 1.0, 0.6)
    assert NETLIST.device("xdut.xb.xmp") == (["xdut.mid", "xdut.mid", "xdut.mid", "vdd"], 2.0, 0.5)
    with pytest.raises(soa.SoaError):
        NETLIST.device("xdut.xa.xmq")
    with pytest.raises(soa.SoaError):
        soa.Netlist([DECK.replace("XA drain gate vdd vss inv", "XA drain gate vdd inv")]).device(
            "xdut.xa.xmn")


def test_summary_keeps_the_worst_first(tmp_path):
    rows = []
    for quantity, excess in (("vgs", 0.1), ("vdb", 2.0)):
        rows.append({"device": "xdut.xa.xmn", "kind": "nmos", "w_um": 1.0, "l_um": 0.6,
                     "quantity": quantity, "limit_v": 3.0, "peak_v": 3.0 + excess,
                     "excess_v": excess, "held_v": 3.0, "time_us": 12.5, "cycle_ns": 10.0, "phase": "phi2",
                     "share_pct": 50.0, "when": "transient", "kit": "yes"})
    soa.write_csv(tmp_path / "soa.csv", rows)
    text = soa.summary(soa.read_csv(tmp_path / "soa.csv"))
    assert "vdb +2.00/0.00 vgs +0.10/0.00" in text
    (tmp_path / "soa.csv").write_text((tmp_path / "soa.csv").read_text().replace(",phi2,", ",,"))
    with pytest.raises(soa.SoaError):
        soa.read_csv(tmp_path / "soa.csv")
