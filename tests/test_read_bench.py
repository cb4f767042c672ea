"""Read bench measurements"""
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import gen_read_bench as read  # noqa: E402


def split_value(expression, bitline, complement):
    return eval(expression.replace("v(xdut.bl0)", repr(bitline)).replace("v(xdut.blb0)", repr(complement))
                .replace("v(xdut.bl1)", repr(bitline)).replace("v(xdut.blb1)", repr(complement)))


def test_split_is_positive_only_in_the_sense_of_the_stored_bit():
    # column 0 holds 0 (BL discharges), column 1 holds 1 (BLB discharges)
    assert read.stored(0, 0) == 0 and read.stored(0, 1) == 1
    zero, one = read.signed_split("xdut", 0), read.signed_split("xdut", 1)
    assert split_value(zero, 0.9, 1.2) > 0
    assert split_value(zero, 1.2, 0.9) < 0
    assert split_value(one, 1.2, 0.9) > 0
    assert split_value(one, 0.9, 1.2) < 0


def test_no_split_is_taken_as_a_magnitude():
    assert "abs(v(xdut.bl" not in read.deck()


def test_source_line_window_lasts_until_the_word_line_is_low():
    text = read.deck()
    assert "meas tran t_wl_low when v(xdut.wl)=vlow fall=1" in text
    assert text.count("to=$&t_wl_low") == 4


def test_overlap_and_charge_run_past_the_return_of_hd():
    text = read.deck()
    assert "meas tran t_hd when v(xdut.xr0.hd)=vhigh rise=1 from=15n" in text
    assert f"meas tran overlap_s integ both_on from=5n to={read.STOP_NS}n" in text
    assert f"meas tran vssh_charge integ i(vvssh) from=5n to={read.STOP_NS}n" in text
    assert f"tran 10p {read.STOP_NS}n" in text


def test_read_prints_the_correct_bits():
    text = read.deck()
    assert text.count("let q_correct = q_correct + (q_strobe gt vhalf)") == read.COLUMNS // 2
    assert text.count("let q_correct = q_correct + (q_strobe lt vhalf)") == read.COLUMNS // 2
    assert 'echo "q_correct = $&q_correct"' in text


def test_word_line_controls_follow_the_address_in_the_decoder():
    assert "XRD AT AT AT AT 0 0 0 0 WLEN MKOK SEL WL VDD VDDS VSSS 0 rowdrv" in read.column_block()
