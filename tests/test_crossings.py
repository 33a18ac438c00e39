# ----------------------------------------------------------------------
# test_crossings.py  crossing table from synthetic run logs
# ----------------------------------------------------------------------
import pytest

from meas import crossings

DECISIONS = {
    "q_p1mv_after_start_cycle0": 1, "q_m1mv_after_p1mv_cycle1": 0,
    "q_p1mv_after_m1mv_cycle2": 1, "q_p1mv_after_p1mv_cycle3": 1,
    "q_m1mv_after_p1mv_cycle4": 0, "q_m1mv_after_m1mv_cycle5": 0,
    "q_p800mv_after_m1mv_cycle6": 1, "q_m1mv_after_p800mv_cycle7": 0,
    "q_m800mv_after_m1mv_cycle8": 0, "q_p1mv_after_m800mv_cycle9": 1,
}


def write_runs(root, corners, changes=None):
    changes = changes or {}
    for corner in corners:
        for bench in {row[1] for row in crossings.FIGURES}:
            lines = [f"{name:20s} =  1.0e-06" for name in ("tq1", "t1r")]
            for _, row_bench, figure, low, high, _ in crossings.FIGURES:
                if row_bench != bench or figure == "sign_errors":
                    continue
                value = low if low is not None else (high if high is not None else 1.5)
                value = changes.get((figure, corner), value)
                lines.append(f"{figure} = {value}")
            if bench == "comparator":
                lines += [f"{name} = {changes.get((name, corner), value)}"
                          for name, value in DECISIONS.items()]
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_table_at_the_bounds(tmp_path):
    write_runs(tmp_path, ("a", "b"))
    text, missed = crossings.table(crossings.collect(tmp_path, ("a", "b")), ("a", "b"))
    assert missed == []
    assert "     - min 60" in text and "     - 249.5 to 250.5" in text


def test_misses_on_either_side(tmp_path):
    write_runs(tmp_path, ("a", "b"), {("gain_db", "b"): 59.9, ("settle_ns", "a"): 200.5,
                                      ("gap_ph1_ph2_ns", "a"): 11.9, ("gap_ph2_ph1_ns", "b"): 22.1})
    text, missed = crossings.table(crossings.collect(tmp_path, ("a", "b")), ("a", "b"))
    assert sorted(missed) == [("clkgen", "gap_ph1_ph2_ns", "a"), ("clkgen", "gap_ph2_ph1_ns", "b"),
                              ("integrator", "settle_ns", "a"), ("ota_ac", "gain_db", "b")]
    assert "59.9 (miss)" in text


def test_comparator_sign(tmp_path):
    write_runs(tmp_path, ("a",), {("q_m1mv_after_p1mv_cycle1", "a"): 1,
                                  ("q_p1mv_after_m1mv_cycle2", "a"): 0})
    values = crossings.collect(tmp_path, ("a",))
    assert values[("comparator", "sign_errors")]["a"] == 2


def test_comparator_voltage_is_not_a_sign(tmp_path):
    write_runs(tmp_path, ("a",), {("q_p1mv_after_start_cycle0", "a"): 3.0})
    values = crossings.collect(tmp_path, ("a",))
    assert values[("comparator", "sign_errors")]["a"] == 1


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, ("a",))
    log = tmp_path / "spec" / "ota_loop" / "a" / "run.log"
    log.write_text(log.read_text().replace("cm_pm_deg", "cm_pm_xx"))
    with pytest.raises(crossings.CrossingError):
        crossings.collect(tmp_path, ("a",))


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, ("a",), {("settle_ns", "a"): "nan"})
    with pytest.raises(crossings.CrossingError):
        crossings.collect(tmp_path, ("a",))


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, ("a",))
    assert crossings.main([str(tmp_path), "--corners", "a,b", "--out", str(tmp_path / "t.rst")]) == 2
