# Sequencer SPICE generator tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_seq_spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
KIT = os.path.join(CASES, "seq_kit.spice")
PAIR_PORTS = ["IN", "CLK", "OUT"]


def convert(name, tmp_path):
    output = tmp_path / "out.sp"
    gen_seq_spice.convert(os.path.join(CASES, name), KIT, str(output), "pair", PAIR_PORTS)
    return output.read_text()


def test_kit_pins_join_continuation_lines():
    with open(KIT) as handle:
        pins = gen_seq_spice.read_kit_pins(handle.read())
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_two_cells_known_answer(tmp_path):
    # pins come in another order, a constant ties to VDD and the net "in" must not merge with IN
    with open(os.path.join(CASES, "seq_two_cells.sp")) as handle:
        expected = handle.read()
    assert convert("seq_two_cells.json", tmp_path) == expected


@pytest.mark.parametrize("name, message", [
    ("seq_unknown_cell.json", "not in the kit"),
    ("seq_missing_pin.json", "unconnected"),
    ("seq_unknown_pin.json", "does not have"),
    ("seq_floating_pin.json", "unconnected"),
    ("seq_undriven.json", "undriven"),
    ("seq_garbled.json", "not JSON"),
])
def test_bad_netlist_raises(name, message, tmp_path):
    with pytest.raises(gen_seq_spice.NetlistError, match=message):
        convert(name, tmp_path)


def test_port_list_mismatch_raises(tmp_path):
    output = tmp_path / "out.sp"
    with pytest.raises(gen_seq_spice.NetlistError, match="port list differs"):
        gen_seq_spice.convert(os.path.join(CASES, "seq_two_cells.json"), KIT, str(output))


def test_empty_kit_raises():
    with pytest.raises(gen_seq_spice.NetlistError):
        gen_seq_spice.read_kit_pins("* no cells\n")


def test_committed_netlist_ports():
    with open(os.path.join(ROOT, "ip", "seq.sp")) as handle:
        lines = handle.read().splitlines()
    assert lines[0] == gen_seq_spice.HEADER
    subckt = []
    for line in lines[1:]:
        if subckt and not line.startswith("+"):
            break
        subckt += line.lstrip("+").split()
    ports = (["CLK", "RST_N", "CE", "WE"] + [f"A{i}" for i in range(4)]
             + [f"D{i}" for i in range(16)] + ["WLOFF"]
             + [f"{line}{i}" for line in ("PA", "PB", "NA", "NB") for i in range(4)]
             + [f"DW{i}" for i in range(16)] + ["WLEN", "PRE_N", "WREN", "SAE", "VDD", "VSS"])
    assert subckt == [".subckt", "seq"] + ports
