# Bitline coupling tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "coupling.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import coupling  # noqa: E402

FEMTO = 1e-15


def script(name):
    path = os.path.join(CASES, name) if name else os.path.join(CASES, "absent.spice")
    print(f"running coupling.py on {os.path.basename(path)}")
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    return result


def figures_of(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name] = float(value.split()[0])
    return found


# known answer

def test_known_netlist():
    figures = coupling.coupling(coupling.capacitors(os.path.join(CASES, "coupling_known.spice")))
    print(figures)
    total, other, own, (far, largest) = figures["BLB0"]
    assert total == pytest.approx(2.5 * FEMTO, rel=1e-6)
    assert other == pytest.approx(1.0 * FEMTO, rel=1e-6)
    assert own == pytest.approx(0.5 * FEMTO, rel=1e-6)
    assert far == "BL1" and largest == pytest.approx(1.0 * FEMTO, rel=1e-6)
    assert figures["BL1"][0] == pytest.approx(4.25 * FEMTO, rel=1e-6)
    assert figures["BL1"][2] == pytest.approx(0.25 * FEMTO, rel=1e-6)
    assert figures["BL0"][1] == 0.0 and figures["BLB1"][1] == 0.0


def test_known_figures_printed():
    result = script("coupling_known.spice")
    assert result.returncode == 0
    figures = figures_of(result.stdout)
    assert figures["worst_share"] == pytest.approx(0.4, abs=1e-4)
    assert "on BLB0" in result.stdout
    assert figures["worst_other_ff"] == pytest.approx(1.0, abs=1e-3)
    assert figures["least_total_ff"] == pytest.approx(2.25, abs=1e-3)


def test_own_pair_is_not_another_column():
    figures = coupling.coupling([("BL3", "BLB3", 2 * FEMTO), ("BL3", "VSS", 2 * FEMTO)])
    assert figures["BL3"][1] == 0.0
    assert figures["BL3"][2] == pytest.approx(2 * FEMTO)


@pytest.mark.parametrize("first, second, expected", [(4, 1, "BL1"), (1, 4, "BLB0")])
def test_worst_share_in_both_orders(first, second, expected):
    # BLB0 and BL1 couple by 1 fF; the one with less to VSS has the larger share
    elements = [("BLB0", "BL1", FEMTO), ("BLB0", "VSS", first * FEMTO), ("BL1", "VSS", second * FEMTO)]
    for listed in (elements, list(reversed(elements))):
        net, share = coupling.worst(coupling.coupling(listed))
        print(f"{first} and {second} fF to VSS: worst {net} at {share:.3f}")
        assert net == expected
        assert share == pytest.approx(1 / (1 + min(first, second)))


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("1.5e-15", 1.5e-15), ("2fF", 2e-15),
                                          ("0.3p", 0.3e-12), ("40a", 40e-18)])
def test_values(text, farads):
    assert coupling.value(text) == pytest.approx(farads)


# unreadable input

@pytest.mark.parametrize("name", [None, "coupling_garbled.spice", "coupling_bad_value.spice",
                                  "coupling_no_bitline.spice", "rules_garbled.txt"])
def test_bad_input_fails(name):
    result = script(name)
    assert result.returncode == 2
    assert result.stdout.startswith("error:")
    assert "worst_share" not in result.stdout


def test_negative_value_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.value("-1f")
