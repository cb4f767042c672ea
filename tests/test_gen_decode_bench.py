"""Decode bench generator and its checks"""
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_decode_bench as decode  # noqa: E402
import gen_rw_bench as rw  # noqa: E402

CASES = ROOT / "tests" / "cases"
CASE_SEQUENCE = [1, 3, 1]


# address walk
def test_walk_takes_every_one_bit_change_once_each_way():
    walk = decode.single_bit_circuit()
    changes = decode.directed_changes(walk)
    assert walk[0] == walk[-1] == 0
    assert len(changes) == 64 and len(set(changes)) == 64
    assert all(bin(old ^ new).count("1") == 1 for old, new in changes)


def test_sequence_adds_complement_changes_both_ways():
    changes = decode.directed_changes(decode.address_sequence())
    complements = [(old, new) for old, new in changes if old ^ new == decode.ALL_BITS]
    assert len(complements) == 4
    assert {(new, old) for old, new in complements} == set(complements)
    assert set(decode.directed_changes(decode.single_bit_circuit())) <= set(changes)


def test_hold_side_changes_include_one_bit_and_complement_changes():
    sequence = decode.address_sequence()
    hold = decode.hold_cycles(sequence)
    kinds = {bin(sequence[cycle] ^ sequence[cycle - 1]).count("1") for cycle in hold}
    assert {1, 4} <= kinds
    assert 0 not in hold


# stimulus timing
def test_address_arrives_after_the_previous_edge_or_before_its_own():
    levels = [0, 1, 0, 1]
    points = decode.address_points(levels, hold={2})
    setup = rw.rise_ns(1) - rw.SETUP_NS
    hold = rw.rise_ns(1) + decode.HOLD_NS
    assert (setup, 0) in points and (setup + rw.EDGE_NS, 1) in points
    assert (hold, 1) in points and (hold + rw.EDGE_NS, 0) in points
    assert hold == pytest.approx(35.3) and setup == pytest.approx(32.0)


# check windows
def test_windows_run_from_one_clock_fall_to_the_next():
    spans = decode.windows(CASE_SEQUENCE)
    assert spans == [(12.0, 20.0, -1, -1, 15.0), (20.0, 30.0, 1, -1, 15.0), (30.0, 40.0, 1, -1, 25.0),
                     (40.0, 50.0, 3, 1, 35.0), (50.0, 60.0, 1, 3, 45.0), (60.0, 65.0, -1, -1, 55.0)]


def test_windows_cover_the_run_without_gaps():
    spans = decode.windows(decode.address_sequence())
    assert all(first[1] == second[0] for first, second in zip(spans, spans[1:]))
    assert spans[-1][1] == rw.rise_ns(len(decode.address_sequence()) + 1)


def test_repeated_address_has_no_old_row():
    assert [span[3] for span in decode.windows([4, 4, 5])] == [-1, -1, -1, -1, 4, -1]


@pytest.mark.parametrize("sequence", [[], [16], [3, -1], ["2"]])
def test_garbled_sequences_fail(sequence):
    with pytest.raises((ValueError, TypeError)):
        decode.deck(sequence)


def test_deck_loads_every_word_line_and_decodes_each_row():
    text = decode.deck()
    assert text.count("VSSH 0 row_load\n") == decode.ROWS
    assert "XRD10 PA2 PB2 NA2 NB2 WLEN MKOK10 SEL10 SELB10 WL10 VDD VDDS10 VSSS10 0 rowdrv" in text
    assert "XSW10 SEL10 SELB10 VDDS10 VSSS10 VDD VSSH 0 slsw" in text
    assert text.count(" slsw\n") == decode.ROWS
    assert text.count("sg13_lv_nmos w=0.6u l=0.13u") == 2 * decode.COLUMNS // 4


# the sequencer less its write-data path
SEQUENCER = """* stand-in sequencer
.subckt seq CLK RST_N D0 WLEN WREN PA0 DW0 VDD VSS
XA a0 CLK RST_N VDD VSS sg13g2_dfrbpq_1
XB PA0 a0 VDD VSS sg13g2_buf_2
XG dclk CLK WLEN VDD VSS sg13g2_and2_1
XD d0 dclk D0 RST_N VDD VSS sg13g2_dfrbpq_1
XL w0 d0 open RST_N VDD VSS sg13g2_dlhrq_1
XO open WREN WLEN VDD VSS
+ sg13g2_and2_1
XW DW0 w0 VDD VSS sg13g2_buf_2
.ends seq
"""


def test_address_path_drops_the_write_data_cells_and_keeps_their_loads():
    text = decode.address_path(SEQUENCER)
    assert ".subckt seq_address CLK RST_N D0 WLEN WREN PA0 DW0 VDD VSS" in text
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert instances == ["XA", "XB", "XG", "XO"]
    assert "XO open WREN WLEN VDD VSS sg13g2_and2_1" in text
    loads = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("CL_")}
    # the register's clock and data pins, the latch's gate, both reset pins
    assert loads == {"dclk": "2.77f", "D0": "1.42f", "open": "2.189f", "RST_N": "8.033f"}


def test_address_path_keeps_a_cell_with_a_timing_input():
    text = decode.address_path(SEQUENCER.replace("XW DW0 w0 VDD", "XW DW0 CLK VDD"))
    assert "XW DW0 CLK VDD VSS sg13g2_buf_2" in text and "XL " in text


def test_address_path_refuses_a_write_cell_that_drives_the_address_path():
    with pytest.raises(ValueError):
        decode.address_path(SEQUENCER.replace("XB PA0 a0 VDD", "XB PA0 d0 VDD"))


def test_address_path_refuses_a_sequencer_without_write_outputs():
    with pytest.raises(ValueError):
        decode.address_path(SEQUENCER.replace("XW DW0 w0", "XW Q0 w0"))


def test_decode_deck_holds_the_sequencer_less_its_write_path():
    text = decode.deck()
    assert ".include ../ip/seq.sp" not in text and " seq_address\n" in text
    assert "sg13g2_dlhrq_1" not in text and "XU29 " not in text
    assert "XU21 low_lines_0 CLK n74 RST_N VDD VSS sg13g2_dfrbpq_1" in text


# checks run in ngspice on hand-written waveforms
def run_checks(case, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = ["* decode checks on " + case, f".include {CASES / case}", ".param vdd=1.2"]
    deck += decode.control(CASE_SEQUENCE) + [".end", ""]
    (tmp_path / "checks.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "checks.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    figures = {name: float(value) for name, value in figures.items()
               if name in ("wrong_wl", "overlap_ns", "sel_fall_ns", "wl_checks", "deselections",
                           "sel_rise_ns", "vdds_on_ns", "vsss_on_ns", "selections")}
    return figures, "Error" in output


@pytest.mark.parametrize("case", ["decode_clean.sp", "decode_clean_swapped.sp"])
def test_clean_cycles_give_the_slower_deselection(case, tmp_path):
    figures, errors = run_checks(case, tmp_path)
    assert not errors
    assert figures["wrong_wl"] == 0
    assert figures["overlap_ns"] == pytest.approx(0, abs=1e-3)
    # the level integrals resolve each crossing to half of a 50 ps time step
    assert figures["sel_fall_ns"] == pytest.approx(1.5, abs=0.03)
    assert figures["deselections"] == 2
    assert figures["wl_checks"] == decode.ROWS * 6


@pytest.mark.parametrize("case", ["decode_clean.sp", "decode_clean_swapped.sp"])
def test_clean_cycles_give_the_slower_select_and_rails(case, tmp_path):
    figures, errors = run_checks(case, tmp_path)
    assert not errors
    assert figures["selections"] == 2
    assert figures["sel_rise_ns"] == pytest.approx(1.5, abs=0.02)
    # VDDS from 0.5 to 1.2 V over 0.8 ns, 90 % of 1.2 V, behind SEL's half-way point
    assert figures["vdds_on_ns"] == pytest.approx(0.8 * 0.58 / 0.7, abs=0.02)
    # VSSS from 0.5 to 0 V over 0.8 ns, 10 % of 1.2 V
    assert figures["vsss_on_ns"] == pytest.approx(0.8 * 0.38 / 0.5, abs=0.02)


def test_row_selected_before_its_edge_is_not_timed(tmp_path):
    figures, errors = run_checks("decode_selected_early.sp", tmp_path)
    assert not errors
    assert figures["selections"] == 1
    assert figures["vsss_on_ns"] == pytest.approx(0.2 * 0.38 / 0.5, abs=0.02)


def test_rails_that_never_turn_on_are_an_error(tmp_path):
    figures, errors = run_checks("decode_rails_off.sp", tmp_path)
    assert errors


def test_fresh_selections_skip_rows_open_within_two_windows():
    assert decode.fresh_selections([-1, 1, 1, 3, 1, -1]) == [-1, 1, -1, 3, -1, -1]
    assert decode.fresh_selections([2, 5, 6, 2]) == [2, 5, 6, 2]


def test_second_word_line_counts_as_wrong_and_overlaps(tmp_path):
    figures, errors = run_checks("decode_double.sp", tmp_path)
    assert figures["wrong_wl"] == 1
    # 2 ns between the ramps' midpoints, 2.13 ns above 0.2 V
    assert figures["overlap_ns"] == pytest.approx(2.13, abs=0.02)


def test_word_line_that_never_opens_counts_as_wrong(tmp_path):
    figures, errors = run_checks("decode_missing.sp", tmp_path)
    assert figures["wrong_wl"] == 1
    assert figures["overlap_ns"] == pytest.approx(0, abs=1e-3)


def test_missing_word_line_is_an_error(tmp_path):
    # ngspice goes on after a missing vector, so the run must show an error, which voids it
    figures, errors = run_checks("decode_no_wl7.sp", tmp_path)
    assert errors


# rw_unique neighbour rows
def test_unique_case_walks_single_bit_changes_with_opposite_words():
    operations = rw.case_operations()
    tail = operations[-9:]
    addresses = [operation.address for operation in tail]
    assert all(bin(old ^ new).count("1") == 1 for old, new in zip(addresses, addresses[1:]))
    changed = {old ^ new for old, new in zip(addresses, addresses[1:])}
    assert changed == {1, 2, 4, 8}
    writes = [operation for operation in tail if isinstance(operation, rw.Write)]
    assert all(first.data ^ second.data == 0xFFFF for first, second in zip(writes, writes[1:]))
    case_bits = sum(1 for read in rw.strobes(operations) if read[2] == "case") * rw.WORD_BITS
    assert case_bits == 240
