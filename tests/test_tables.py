"""Device table sweep"""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tables"))

import sweep  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def branch_names(count):
    return [f"v{terminal}{index}#branch" for index in range(count) for terminal in "dgsb"]


# operating point output

def test_terminal_currents_known_answer():
    values = sweep.parse_values(case("tables_op.txt"), branch_names(2))
    off = [current * 1e12 for current in sweep.terminal_currents(values, 0)]
    assert off == pytest.approx([3.1016196, -0.179717075, -2.92112208, -0.000780463445], rel=1e-6)
    raised = [current * 1e12 for current in sweep.terminal_currents(values, 1)]
    assert raised == pytest.approx([0.34040649, -0.354724978, 0.015897479, -0.00157899481], rel=1e-6)


def test_swapped_terminal_sign_fails_current_sum():
    values = sweep.parse_values(case("tables_op.txt"), branch_names(2))
    values["vs0#branch"] = -values["vs0#branch"]
    with pytest.raises(ValueError, match="sum to zero"):
        sweep.terminal_currents(values, 0)


def test_doubled_drain_current_fails_current_sum():
    values = sweep.parse_values(case("tables_op.txt"), branch_names(2))
    values["vd1#branch"] *= 2
    with pytest.raises(ValueError, match="sum to zero"):
        sweep.terminal_currents(values, 1)


def test_garbled_value_raises():
    with pytest.raises(ValueError, match="garbled"):
        sweep.parse_values(case("tables_op_garbled.txt"), branch_names(2))


def test_missing_value_raises():
    with pytest.raises(ValueError, match="missing"):
        sweep.parse_values(case("tables_op_missing.txt"), branch_names(2))


def test_empty_output_raises():
    with pytest.raises(ValueError, match="missing"):
        sweep.parse_values("", branch_names(1))


def test_operating_point_fallback_raises():
    with pytest.raises(ValueError, match="failure"):
        sweep.parse_values(case("tables_op_failed.txt"), branch_names(2))


def test_conflicting_duplicate_raises():
    text = case("tables_op.txt") + "vd0#branch = 1.0e-12\n"
    with pytest.raises(ValueError, match="twice"):
        sweep.parse_values(text, branch_names(2))


# measure output

def test_measures_known_answer():
    values = sweep.parse_values(case("tables_meas.txt"), ["rise0", "fall0"])
    assert values["fall0"] == pytest.approx(39.939e-12, rel=1e-5)
    assert values["rise0"] == pytest.approx(35.85235e-12, rel=1e-6)


def test_failed_measure_raises():
    with pytest.raises(ValueError, match="rise1"):
        sweep.parse_values(case("tables_meas.txt"), ["rise0", "fall0", "rise1"])


# column output

def test_columns_known_answer():
    scale, columns = sweep.parse_columns(case("tables_dc.txt"), ["i(vd0)", "i(vd1)"])
    assert scale[0] == pytest.approx(-0.005)
    assert scale[-1] == pytest.approx(0.02)
    assert columns["i(vd0)"][1] == pytest.approx(-1.40002994e-11, rel=1e-8)
    assert columns["i(vd1)"][3] == pytest.approx(-9.85004521e-11, rel=1e-8)


def test_garbled_column_raises():
    with pytest.raises(ValueError, match="garbled"):
        sweep.parse_columns(case("tables_dc_garbled.txt"), ["i(vd0)"])


def test_short_row_raises():
    lines = case("tables_dc.txt").splitlines()
    lines[3] = lines[3].rsplit(None, 1)[0]
    with pytest.raises(ValueError, match="unequal"):
        sweep.parse_columns("\n".join(lines), ["i(vd0)"])


def test_missing_column_raises():
    with pytest.raises(ValueError, match="missing"):
        sweep.parse_columns(case("tables_dc.txt"), ["i(vd2)"])


def test_header_only_raises():
    with pytest.raises(ValueError, match="no rows"):
        sweep.parse_columns(case("tables_dc.txt").splitlines()[0], ["i(vd0)"])


# least off current

def test_least_off_both_orders():
    points = [(0.13, 3.5e-12), (0.18, 1.2e-12), (0.3, 2.0e-12)]
    assert sweep.least_off(points) == (0.18, 1.2e-12)
    assert sweep.least_off(reversed(points)) == (0.18, 1.2e-12)


def test_least_off_uses_magnitude():
    points = [(0.13, -1.266e-12), (0.18, -2.474e-12), (2.0, -0.168e-12)]
    assert sweep.least_off(points)[0] == 2.0
    assert sweep.least_off(points[::-1])[0] == 2.0


def test_least_off_rejects_bad_input():
    with pytest.raises(ValueError):
        sweep.least_off([])
    with pytest.raises(ValueError):
        sweep.least_off([(0.13, 1e-12), (0.18, math.nan)])


# transconductance

def test_transconductance_exponential():
    vgs = np.arange(0, 0.3, 0.005)
    current = 1e-9 * np.exp(vgs / 0.05)
    gm_over_id = sweep.transconductance(vgs, current) / current[1:-1]
    assert gm_over_id == pytest.approx(20.0, rel=2e-3)


def test_transconductance_rejects_falling_sweep():
    with pytest.raises(ValueError):
        sweep.transconductance([0.0, 0.01, 0.005], [1.0, 2.0, 3.0])


def synthetic_sweep(device, corner, slope=0.05):
    """wrdata text of an exponential device with the table's gate grid."""
    polarity = sweep.DEVICES[device]["polarity"]
    fine, _ = sweep.gmid_grid(sweep.SUPPLY[corner])
    count = len(sweep.gmid_lengths(device))
    header = "v-sweep " + " ".join(f"i(vd{index})" for index in range(count))
    lines = [header]
    for vgs in fine:
        into_drain = polarity * 1e-9 * np.exp(vgs / slope)
        lines.append(" ".join([f"{polarity * vgs:.8e}"] + [f"{-into_drain:.8e}"] * count))
    return "\n".join(lines)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gmid_rows_known_answer(device):
    rows = sweep.gmid_rows(device, "tt", 25, synthetic_sweep(device, "tt"))
    first = rows[0]
    assert first[6] == "0"
    assert float(first[7]) == pytest.approx(1e-3, rel=1e-3)
    assert float(first[9]) == pytest.approx(20.0, rel=3e-3)
    tenth = rows[4]
    assert abs(float(tenth[6])) == pytest.approx(0.1)
    assert float(tenth[7]) == pytest.approx(1e-3 * math.exp(2.0), rel=1e-3)
    assert len(rows) == 4 * 49


def test_gmid_rows_wrong_polarity_raises():
    with pytest.raises(ValueError):
        sweep.gmid_rows("sg13_lv_pmos", "tt", 25, synthetic_sweep("sg13_lv_nmos", "tt"))


# decks

def test_pmos_bias_is_mirrored():
    point = {"kind": "off", "w": 0.15, "l": 0.13, "vds": -0.7, "vsb": -0.5, "vgs": 0.0}
    assert point in sweep.bias_points("sg13_lv_pmos", "tt")
    deck = sweep.operating_point_deck("sg13_lv_pmos", "tt", 25, [point]).splitlines()
    assert "vd0 d0 0 -1.2" in deck
    assert "vg0 g0 0 -0.5" in deck
    assert "vs0 s0 0 -0.5" in deck
    assert "vb0 b0 0 0" in deck


def test_pass_gate_bias_faces_raised_source():
    point = {"kind": "off", "w": 0.15, "l": 0.13, "vds": 0.7, "vsb": 0.5, "vgs": -0.5}
    assert point in sweep.bias_points("sg13_lv_nmos", "ff")
    deck = sweep.operating_point_deck("sg13_lv_nmos", "ff", 85, [point]).splitlines()
    assert "vd0 d0 0 1.2" in deck
    assert "vg0 g0 0 0" in deck
    assert "vs0 s0 0 0.5" in deck


def test_delay_edges():
    deck = sweep.delay_deck("ss", 0)
    assert "meas tran fall0 trig v(b0) val=0.54 rise=1 targ v(o0) val=0.54 fall=1" in deck
    assert "meas tran rise0 trig v(b0) val=0.54 fall=1 targ v(o0) val=0.54 rise=1" in deck
    assert "mos_ss" in deck and ".temp 0" in deck
