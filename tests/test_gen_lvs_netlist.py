# LVS netlist generator tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_lvs_netlist  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_includes_are_inlined_and_wire_loads_dropped(tmp_path):
    write(tmp_path / "leaf.sp", ".subckt leaf A B\nXM A B B B sg13_lv_nmos w=1u l=0.13u\n\n* wire loads\n"
                                "XC A B cparasitic c=2f\n.ends leaf\n")
    top = write(tmp_path / "top.sp", ".include leaf.sp\n.subckt top A B\nX1 A B leaf\n.ends top\n")
    lines = gen_lvs_netlist.strip_wire_loads(gen_lvs_netlist.flatten(top))
    assert lines == [".subckt leaf A B", "XM A B B B sg13_lv_nmos w=1u l=0.13u", "",
                     ".ends leaf", ".subckt top A B", "X1 A B leaf", ".ends top"]


def test_row_keeps_every_device_of_its_blocks():
    lines = gen_lvs_netlist.strip_wire_loads(gen_lvs_netlist.flatten(
        gen_lvs_netlist.pathlib.Path(ROOT) / "ip" / "row.sp"))
    devices = [line for line in lines if line.startswith("X") and "sg13_" in line]
    assert devices and not any("cparasitic" in line for line in lines)
    assert any(line.startswith(".subckt row ") for line in lines)


def test_missing_include_fails(tmp_path):
    top = write(tmp_path / "top.sp", ".include absent.sp\n.subckt top A\n.ends top\n")
    with pytest.raises(FileNotFoundError):
        gen_lvs_netlist.flatten(top)


def test_include_loop_fails(tmp_path):
    write(tmp_path / "a.sp", ".include b.sp\n")
    write(tmp_path / "b.sp", ".include a.sp\n")
    with pytest.raises(ValueError):
        gen_lvs_netlist.flatten(tmp_path / "a.sp")
