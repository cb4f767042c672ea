"""Netlist and bench generators"""
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import gen_netlists  # noqa: E402
import gen_read_bench as read  # noqa: E402
import gen_rw_bench as rw  # noqa: E402
import gen_macro_sl_bench as macro_sl  # noqa: E402


# decode wiring
def test_decode_ports_take_low_bits_on_pa_and_high_bits_on_pb():
    assert gen_netlists.decode_ports(6) == ["PA2", "PB1", "NA2", "NB1"]
    assert gen_netlists.decode_ports(9) == ["PA1", "PB2", "NA1", "NB2"]


def test_decode_ports_reject_rows_outside_the_array():
    with pytest.raises(ValueError):
        gen_netlists.decode_ports(16)
    with pytest.raises(ValueError):
        gen_netlists.decode_ports(-1)


def test_every_row_decodes_once():
    rows = {tuple(gen_netlists.decode_ports(row)[:2]) for row in range(16)}
    assert len(rows) == 16


# read strobes
def test_strobe_follows_the_edge_that_ends_the_read():
    operations = [rw.Write(3, 0x1234), rw.Read(3)]
    (time_ns, word, group), = rw.strobes(operations)
    # the read is registered at cycle 1's rise (30 ns after reset's two cycles and the write)
    assert time_ns == pytest.approx(rw.rise_ns(2) + rw.STROBE_NS)
    assert time_ns == pytest.approx(49.5)
    assert word == 0x1234 and group == "main"


def test_strobe_reads_the_last_write():
    operations = [rw.Write(3, 0x1111), rw.Write(4, 0x2222), rw.Write(3, 0x3333), rw.Read(4), rw.Read(3)]
    assert [read[1] for read in rw.strobes(operations)] == [0x2222, 0x3333]


def test_read_before_write_fails():
    with pytest.raises(ValueError):
        rw.strobes([rw.Write(1, 5), rw.Read(2)])


@pytest.mark.parametrize("operation", [rw.Write(16, 0), rw.Write(0, 0x10000), rw.Read(-1), "R 3"])
def test_garbled_operations_fail(operation):
    with pytest.raises((ValueError, TypeError)):
        rw.strobes([rw.Write(0, 0), operation])


def test_checks_compare_each_bit_in_its_own_sense():
    lines = rw.checks([(10.0, 0b101, "main")])
    index = round(10.0 * 1000 / rw.STEP_PS)
    assert lines[1] == f"let correct_bits = correct_bits + (v(q0)[{index}] gt vhalf)"
    assert lines[2] == f"let correct_bits = correct_bits + (v(q1)[{index}] lt vhalf)"
    assert lines[3] == f"let correct_bits = correct_bits + (v(q2)[{index}] gt vhalf)"
    assert len(lines) == 1 + rw.WORD_BITS


def test_checks_keep_groups_apart():
    reads = [(10.0, 1, "main"), (20.0, 1, "case")]
    assert len(rw.checks(reads)) == 1 + rw.WORD_BITS
    assert len(rw.checks(reads, "case_bits", ("case",))) == 1 + rw.WORD_BITS


# stimulus
def test_inputs_change_setup_before_their_edge():
    levels = rw.input_levels([rw.Idle(), rw.Write(1, 0), rw.Idle()])
    assert levels["CE"] == [0, 1, 0]
    assert levels["WE"] == [0, 1, 0]
    points = rw.pwl(levels["CE"], rw.rise_ns(0) - rw.SETUP_NS)
    rise_start = rw.rise_ns(1) - rw.SETUP_NS
    assert (rise_start, 0) in points and (rise_start + rw.EDGE_NS, 1) in points


def test_data_inputs_hold_outside_writes():
    levels = rw.input_levels([rw.Write(0, 1), rw.Read(0), rw.Write(0, 0)])
    assert levels["D0"] == [1, 1, 0]


def test_complement_order_changes_every_bit_within_each_pair():
    order = rw.COMPLEMENT_ORDER
    assert sorted(order) == list(range(16))
    assert all(order[index] ^ order[index + 1] == 0xF for index in range(0, 16, 2))


def test_main_reads_cover_512_bits():
    for operations in (rw.checkerboard_operations(), rw.unique_operations()):
        main = [read for read in rw.strobes(operations) if read[2] == "main"]
        assert len(main) * rw.WORD_BITS == 512


def test_unique_words_differ():
    assert len({rw.unique_word(address) for address in range(16)}) == 16


def test_write_ordering_case_is_present():
    operations = rw.case_operations()
    pairs = list(zip(operations, operations[1:]))
    assert any(isinstance(first, rw.Write) and isinstance(second, rw.Write)
               and (first.address, first.data, second.address, second.data) == (0, 0x5555, 15, 0xAAAA)
               for first, second in pairs)


# read bench

def evaluate_larger(running, value):
    line = read.larger("figure", str(value))
    expression = line.split("=", 1)[1].replace("figure", repr(running))
    return eval(expression, {"abs": abs})


@pytest.mark.parametrize("first, second", [(0.2, 1.5), (1.5, 0.2), (-3.0, -1.0), (2.0, 2.0)])
def test_larger_keeps_the_larger_in_either_order(first, second):
    assert evaluate_larger(first, second) == pytest.approx(max(first, second))


def test_accessed_row_holds_the_inverse_of_the_others():
    for column in range(read.COLUMNS):
        assert read.stored(0, column) == column % 2
        assert all(read.stored(row, column) == 1 - column % 2 for row in range(1, read.ROWS))


def test_initial_conditions_force_both_cell_nodes():
    text = read.initial_conditions(["xdut"])
    assert text.startswith(".ic ")
    assert "v(xdut.xr0.xc1_q)={vdd} v(xdut.xr0.xc1_qb)=0" in text
    assert "v(xdut.xr3.xc1_q)=0 v(xdut.xr3.xc1_qb)={vdd}" in text
    assert text.count("v(xdut.xr") == 2 * read.ROWS * read.COLUMNS


def test_initial_conditions_put_every_row_rail_at_vssh():
    for text in (read.initial_conditions(["xdut", "xref"]), rw.power_up_states()):
        for instance in (["xdut", "xref"] if "xref" in text else ["xdut"]):
            for row in range(read.ROWS):
                assert f"v({instance}.vdds{row})={{vssh}} v({instance}.vsss{row})={{vssh}}" in text


def test_benches_from_the_operating_point_leave_the_rails_free():
    assert ".vsss" not in rw.power_up_states(from_states=False)
    text = rw.power_deck()
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert ".vsss" not in text and not tran[0].endswith("uic")


def test_power_up_states_cover_every_cell_and_latch():
    text = rw.power_up_states()
    assert text.count(".xc") == 2 * 256
    assert "v(xdut.xarr.xr0.xc0_q)=0 v(xdut.xarr.xr0.xc0_qb)={vdd}" in text
    assert "v(xdut.xarr.xr0.xc1_q)={vdd} v(xdut.xarr.xr0.xc1_qb)=0" in text
    assert text.count(".ql)=0") == 16


# nodes that ngspice-45 would leave unconnected
def instance(nodes, name="X1", cell="block"):
    return gen_netlists.wrap(nodes + [cell], name)


def test_parameter_node_at_position_100_is_found():
    nodes = [f"N{index}" for index in range(1, 100)] + ["VSSH"]
    assert gen_netlists.late_parameter_nodes(instance(nodes)) == [(1, "VSSH", 100)]


def test_parameter_node_at_position_99_passes():
    nodes = [f"N{index}" for index in range(1, 99)] + ["VSSH", "N100", "N101"]
    assert gen_netlists.late_parameter_nodes(instance(nodes)) == []


def test_deck_parameters_and_subcircuit_ports_count_too():
    nodes = [f"N{index}" for index in range(1, 101)] + ["vbias"]
    text = ".param vbias=0.3\n" + gen_netlists.wrap(nodes, ".subckt block") + "\n.ends block\n"
    assert gen_netlists.late_parameter_nodes(text) == [(2, "vbias", 101)]


def test_instance_parameters_are_not_nodes():
    nodes = [f"N{index}" for index in range(1, 99)] + ["VDD"]
    text = gen_netlists.wrap(nodes + ["block", "w=1u", "l=2u"], "X1")
    assert gen_netlists.late_parameter_nodes(text) == []


def test_committed_netlists_and_benches_carry_no_late_parameter_node():
    root = pathlib.Path(__file__).resolve().parent.parent
    decks = sorted(root.glob("ip/*.sp")) + sorted(root.glob("benches/*.sp"))
    assert len(decks) > 20
    assert {deck.name: gen_netlists.late_parameter_nodes(deck.read_text()) for deck in decks
            if gen_netlists.late_parameter_nodes(deck.read_text())} == {}


def test_array_takes_its_supplies_first():
    assert gen_netlists.array().splitlines()[2].split()[2:6] == ["VDDA", "VDD", "VSSH", "VSS"]


# idle windows of the source-line bench
def test_idle_window_ends_at_the_first_selection():
    operations = [rw.Idle(), rw.Write(5, 1), rw.Write(10, 2), rw.Read(5)]
    windows = macro_sl.idle_windows(operations)
    assert windows[5] == pytest.approx(rw.rise_ns(1)) == pytest.approx(35.0)
    assert windows[10] == pytest.approx(45.0)
    assert windows[0] == windows[15] == pytest.approx(rw.stop_ns(operations)) == pytest.approx(75.0)


def test_idle_windows_need_an_access():
    with pytest.raises(ValueError):
        macro_sl.idle_windows([rw.Idle(), rw.Idle()])


def test_idle_windows_reject_rows_outside_the_array():
    with pytest.raises(ValueError):
        macro_sl.idle_windows([rw.Idle(), rw.Write(16, 0)])


def test_read_back_benches_take_q_just_before_the_next_rise():
    operations = [rw.Write(3, 0x8001), rw.Read(3)]
    text = rw.deck("title", operations)
    assert "compose words values 32769" in text
    assert f"compose times values {rw.rise_ns(2) + rw.LATE_STROBE_NS:g}n" in text
    assert rw.strobes(operations, rw.LATE_STROBE_NS)[0][0] == pytest.approx(54.5)


def test_read_back_benches_start_from_the_stored_states():
    text = rw.deck("title", [rw.Write(3, 0x8001), rw.Read(3)])
    assert ".ic v(xdut.xarr.xr0.xc0_q)=0" in text
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and tran[0].endswith(" uic")


def test_case_bench_counts_only_its_own_figure():
    text = rw.deck("title", rw.case_operations(), "case_bits", "case_total")
    assert 'echo "case_bits = $&case_bits"' in text and 'echo "case_total = 240"' in text
    assert "correct_bits" not in text