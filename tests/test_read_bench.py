"""Read bench measurements"""
import re
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import gen_read_bench as read  # noqa: E402


def split_value(expression, bitline, complement):
    return eval(expression.replace("v(xdut.bl0)", repr(bitline)).replace("v(xdut.blb0)", repr(complement))
                .replace("v(xdut.bl1)", repr(bitline)).replace("v(xdut.blb1)", repr(complement)))


def let_value(text, name, values):
    """Evaluate the first control line that updates name, with the vectors given."""
    line = next(line for line in text.splitlines() if line.startswith(f"let {name} = ({name}"))
    expression = line.split("=", 1)[1]
    for vector, value in values.items():
        expression = re.sub(rf"\b{vector}\b", repr(value), expression)
    return eval(expression, {"abs": abs})


def test_split_is_positive_only_in_the_sense_of_the_stored_bit():
    # column 0 holds 0 (BL discharges), column 1 holds 1 (BLB discharges)
    assert read.stored(0, 0) == 0 and read.stored(0, 1) == 1
    zero, one = read.signed_split("xdut", 0), read.signed_split("xdut", 1)
    assert split_value(zero, 0.9, 1.2) > 0
    assert split_value(zero, 1.2, 0.9) < 0
    assert split_value(one, 1.2, 0.9) > 0
    assert split_value(one, 0.9, 1.2) < 0


def test_split_follows_the_written_word():
    print("split of column 0 after its cell was written to 1")
    written = read.signed_split("xdut", 0, bit=1)
    assert split_value(written, 1.2, 0.9) > 0
    assert split_value(written, 0.9, 1.2) < 0


def test_droop_is_taken_on_the_bitline_that_stays_high():
    assert read.high_bitline("xdut", 3, 1) == "v(xdut.bl3)"
    assert read.high_bitline("xdut", 3, 0) == "v(xdut.blb3)"


def test_no_split_is_taken_as_a_magnitude():
    assert "abs(v(xdut.bl" not in read.deck()


def test_reads_expect_the_written_word():
    words = read.reads()
    assert [cycle for cycle, _ in words] == [0, 1, 3]
    assert words[0][1] == words[1][1] == [column % 2 for column in range(read.COLUMNS)]
    assert words[2][1] == [1 - column % 2 for column in range(read.COLUMNS)]


def level_at(changes, time, level=0):
    for edge, new in changes:
        if edge <= time:
            level = new
    return level


def test_sequencer_lines_follow_the_operations():
    changes = read.control_changes()
    print("levels of the sequencer lines in the middle of each phase")
    for cycle, operation in enumerate(read.OPERATIONS):
        high, low = read.rise_ns(cycle) + 2, read.fall_ns(cycle) + 2
        previous = read.OPERATIONS[cycle - 1] if cycle else "idle"
        assert level_at(changes["CLK"], high) == 1 and level_at(changes["CLK"], low) == 0
        assert level_at(changes["RP"], high) == (previous == "read")
        assert level_at(changes["WLEN"], low) == (operation != "idle")
        assert level_at(changes["WLEN"], high) == 0
        assert level_at(changes["WREN"], low) == (operation == "write")
        assert level_at(changes["PRE_ON"], high, 1) == (previous != "read")
        assert level_at(changes["PRE_ON"], low, 1) == (operation == "idle" and previous != "read")


def test_write_data_is_the_inverse_word():
    for column in range(read.COLUMNS):
        assert read.data_changes(column) == [(read.rise_ns(2) + 0.2, 1 - column % 2)]


def test_precharge_figures_are_signed_from_the_word_line():
    text = read.deck()
    print("precharge off 0.2 ns before the word line opens, back on 0.3 ns after it closed")
    ahead = let_value(text, "pre_off_to_wl_ns", {"pre_off_to_wl_ns": 1000, "t_open_0": 10.5e-9, "last_off": 10.3e-9})
    assert ahead == pytest.approx(0.2)
    late = let_value(text, "pre_off_to_wl_ns", {"pre_off_to_wl_ns": 1000, "t_open_0": 10.3e-9, "last_off": 10.5e-9})
    assert late == pytest.approx(-0.2)
    after = let_value(text, "wl_to_pre_on_ns", {"wl_to_pre_on_ns": 1000, "first_on": 17.6e-9, "t_closed_0": 17.3e-9})
    assert after == pytest.approx(0.3)


def test_precharge_edges_are_the_worst_columns():
    text = read.deck()
    assert text.count("let last_off = (last_off + t_off + abs(last_off - (t_off))) / 2") == 16 * len(read.accesses())
    assert text.count("let first_on = (first_on + t_on - abs(first_on - (t_on))) / 2") == 16 * len(read.accesses())


@pytest.mark.parametrize("first, second", [(0.2, 1.5), (1.5, 0.2), (-3.0, -1.0)])
def test_smaller_keeps_the_smaller_in_either_order(first, second):
    line = read.smaller("figure", str(second))
    assert eval(line.split("=", 1)[1].replace("figure", repr(first)), {"abs": abs}) == pytest.approx(min(first, second))


def test_source_line_window_lasts_until_the_word_line_is_low():
    text = read.deck()
    for cycle, _ in read.reads():
        assert f"meas tran t_closed_{cycle} when v(xdut.wl0)=vlow fall=1 from={read.fall_ns(cycle):g}n" in text
        assert text.count(f"to=$&t_closed_{cycle}") == 4


def test_overlap_and_charge_run_past_the_return_of_hd():
    text = read.deck()
    assert f"meas tran t_hd when v(xdut.xr0.hd)=vhigh rise=1 from={read.DESELECT_NS:g}n" in text
    assert f"meas tran overlap_s integ both_on from=15n to={read.STOP_NS:g}n" in text
    assert f"meas tran vssh_charge integ i(vvssh) from=15n to={read.STOP_NS:g}n" in text
    assert f"tran 10p {read.STOP_NS:g}n 0 0.5n uic" in text


def test_windows_start_at_the_first_rise_after_the_settling_start():
    text = read.deck()
    assert read.FIRST_RISE_NS >= 10
    assert "from=0 " not in text and "from=0n" not in text
    assert f"meas tran wl_idle max v(xdut.wl15) from={read.FIRST_RISE_NS:g}n" in text
    assert read.STOP_NS >= read.DESELECT_NS + 20


def test_read_prints_the_correct_bits_of_the_worst_read():
    text = read.deck()
    count = len(read.reads()) * read.COLUMNS // 2
    assert text.count("let correct = correct + (q_strobe gt vhalf)") == count
    assert text.count("let correct = correct + (q_strobe lt vhalf)") == count
    assert text.count("let q_correct = (q_correct + correct - abs(q_correct - (correct))) / 2") == len(read.reads())
    for name in read.FIGURES:
        assert f'echo "{name} = $&{name}"' in text


def test_idle_rows_have_their_own_decoders_and_rails():
    block = read.column_block()
    assert "XRD0 PA0 PB0 NA0 NB0 WLEN MKOK0 SEL0 SELB0 WL0 VDD VDDS0 VSSS0 0 rowdrv" in block
    assert "XRD5 PA1 PB1 NA1 NB1 WLEN MKOK5 SEL5 SELB5 WL5 VDD VDDS5 VSSS5 0 rowdrv" in block
    assert "XSW0 SEL0 SELB0 VDDS0 VSSS0 VDD VSSH 0 slsw" in block
    assert "XSW7 SEL7 SELB7 VDDS7 VSSS7 VDD VSSH 0 slsw" in block
    assert " 0 0 MKOK" not in block


def test_only_row_0_is_addressed():
    block = read.column_block()
    assert block.splitlines()[1].startswith(".subckt read_column PA0 PB0 NA0 NB0 WLEN")
    print("the other lines rest low and their complements high")
    for group in "AB":
        for line in range(1, 4):
            assert f"VP{group}{line} P{group}{line} 0 0" in block
            assert f"VN{group}{line} N{group}{line} VDD 0" in block
    text = "\n".join(read.stimulus())
    for copy in read.COPIES:
        assert f"XBPA0_{copy} PA0_{copy} sel_src VB 0 sg13g2_buf_2" in text
        assert f"XBNB0_{copy} NB0_{copy} sel_src VB 0 sg13g2_inv_2" in text


@pytest.mark.parametrize("operations, message", [
    (["read", "write", "read", "idle"], "no read after a read"),
    (["read", "read", "write", "idle"], "no read after a write"),
    (["read", "read", "write", "read"], "completed"),
    (["read", "read", "erase", "read", "idle"], "unknown"),
])
def test_a_sequence_without_its_cases_fails(operations, message):
    with pytest.raises(ValueError, match=message):
        read.check_operations(operations)
