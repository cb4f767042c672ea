"""Disturb bench generator"""
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import gen_disturb_bench as disturb  # noqa: E402


def evaluate(line, running, value):
    expression = line.split("=", 1)[1].replace("figure", repr(running))
    return eval(expression, {"abs": abs})


def levels_at(points, time):
    """Level of a PWL point list just after time, as 0 or 1."""
    level = points[0][1]
    for point_time, point_level in points:
        if point_time <= time:
            level = point_level
    return level


# running figures
@pytest.mark.parametrize("first, second", [(0.2, 1.5), (1.5, 0.2), (-3.0, -1.0), (-1.0, -3.0)])
def test_smaller_and_larger_keep_their_side_in_either_order(first, second):
    assert evaluate(disturb.smaller("figure", str(second)), first, second) == pytest.approx(min(first, second))
    assert evaluate(disturb.larger("figure", str(second)), first, second) == pytest.approx(max(first, second))


# address sequence
def test_predecoded_lines_address_the_read_row_then_the_written_row():
    for time, row in [(1.0, None), (10.0, disturb.READ_ROW), (20.0, disturb.WRITTEN_ROW), (30.0, None)]:
        for group, field in (("A", lambda r: r % 4), ("B", lambda r: r // 4)):
            levels = [levels_at(disturb.line_points(disturb.READ_ROW, disturb.WRITTEN_ROW, group, line), time)
                      for line in range(4)]
            if row is None:
                assert levels == [0, 0, 0, 0]
            else:
                assert levels == [int(line == field(row)) for line in range(4)]


def test_rows_differ_in_one_address_bit():
    assert bin(disturb.READ_ROW ^ disturb.WRITTEN_ROW).count("1") == 1


def test_line_edges_are_real_ramps():
    print("PB2 carries row 10 alone, PA2 rows 10 and 2 without a gap")
    assert disturb.line_points(10, 2, "B", 2) == [(0.0, 0), (5.0, 0), (5.1, 1), (15.0, 1), (15.1, 0)]
    assert disturb.line_points(10, 2, "A", 2) == [(0.0, 0), (5.0, 0), (5.1, 1), (25.0, 1), (25.1, 0)]
    assert disturb.line_points(10, 2, "B", 0) == [(0.0, 0), (15.0, 0), (15.1, 1), (25.0, 1), (25.1, 0)]


# data
def test_every_source_line_sees_both_values():
    for group in range(disturb.COLUMNS // 4):
        nibble = (disturb.READ_WORD >> (4 * group)) & 0xF
        assert nibble not in (0, 0xF)
    nibbles = {(disturb.READ_WORD >> (4 * group)) & 0xF for group in range(disturb.COLUMNS // 4)}
    assert len(nibbles) == 4


def test_stored_difference_is_signed_by_the_bit():
    assert disturb.stored_difference(10, 0, 0b01) == "v(xr10.xc0_q) - v(xr10.xc0_qb)"
    assert disturb.stored_difference(10, 1, 0b01) == "v(xr10.xc1_qb) - v(xr10.xc1_q)"


def test_initial_conditions_start_both_rows_in_retention():
    text = disturb.initial_conditions(0b10, (10, 2))
    assert "v(xr10.xc0_q)={vssh} v(xr10.xc0_qb)={vdd}" in text
    assert "v(xr2.xc1_q)={vdd} v(xr2.xc1_qb)={vssh}" in text
    assert text.count(".xc") == 2 * 2 * disturb.COLUMNS


def test_write_data_is_the_inverse_word_after_the_deselect_edge():
    text = "\n".join(disturb.stimulus(disturb.READ_ROW, disturb.WRITTEN_ROW, 0b01))
    assert "VDW0_SRC dw0_src 0 PWL( 0n {vdd} 15.2n {vdd} 15.3n 0 )" in text
    assert "VDW1_SRC dw1_src 0 PWL( 0n 0 15.2n 0 15.3n {vdd} )" in text


# figures
def test_deck_prints_every_figure_once():
    text = disturb.deck()
    for name in ["flipped", "min_diff_mv", "sl_peak_mv", "sl_under_mv", "sl_return_ns", "hd_return_ns", "written",
                 "read_correct"]:
        assert text.count(f'echo "{name} = $&{name}"') == 1


def test_return_counts_a_line_still_outside_the_band_as_never_back():
    text = disturb.deck()
    assert "let back_ns = (last_out - t_deselect) * 1e9 + 1000 * (abs(sl_end - vsource) gt 0.01)" in text
    assert text.count("let outside = abs(v(sl10_") == 4


def test_deselection_is_timed_from_the_read_row_select():
    assert "meas tran t_deselect when v(sel10)=vhalf fall=1 from=15n" in disturb.deck()


def test_stored_difference_window_covers_select_and_deselection():
    assert "meas tran diff_least min diff from=5n to=25n" in disturb.deck()


@pytest.mark.parametrize("read_row, written_row, word", [
    (10, 10, 0xC6A9), (-1, 2, 0xC6A9), (10, 16, 0xC6A9), (10, 2, 0xFFFF), (10, 2, 0x0000), (10, 2, 0x00F0)])
def test_bad_setups_fail(read_row, written_row, word):
    with pytest.raises(ValueError):
        disturb.deck(read_row, written_row, word)


# decoders and select rails
def test_every_row_has_its_own_decoder_and_rails_and_only_two_are_drawn():
    circuit = "\n".join(disturb.circuit(disturb.READ_ROW, disturb.WRITTEN_ROW))
    assert "XSW10 SEL10 SELB10 VDDS10 VSSS10 VDD VSSH 0 slsw" in circuit
    assert "XD10 PA2 PB2 NA2 NB2 WLEN MKOK10 SEL10 SELB10 WL10 VDD VDDS10 VSSS10 0 rowdrv" in circuit
    assert "XD2 PA2 PB0 NA2 NB0 WLEN MKOK2 SEL2 SELB2 WL2 VDD VDDS2 VSSS2 0 rowdrv" in circuit
    assert "XD5 PA1 PB1 NA1 NB1 WLEN 0 SEL5 SELB5 WL5 VDD VDDS5 VSSS5 0 rowdrv" in circuit
    assert circuit.count(" slsw") == disturb.ROWS
    assert circuit.count(" rowdrv") == disturb.ROWS
    assert sorted(line.split()[0] for line in circuit.splitlines() if line.startswith("XR")) == ["XR10", "XR2"]
    assert " VDDS VSSS " not in circuit


def test_complement_lines_come_from_the_same_node_as_their_lines():
    text = "\n".join(disturb.stimulus(disturb.READ_ROW, disturb.WRITTEN_ROW, disturb.READ_WORD))
    for group in "AB":
        for line in range(4):
            assert f"XBP{group}{line} P{group}{line} p{group.lower()}{line}_src VB 0 sg13g2_buf_2" in text
            assert f"XBN{group}{line} N{group}{line} p{group.lower()}{line}_src VB 0 sg13g2_inv_2" in text
    assert "SWON" not in text
