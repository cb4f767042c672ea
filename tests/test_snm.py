# Hold SNM bench tests

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "hold_snm.sp")
CASES = os.path.join(ROOT, "tests", "cases")


class BenchError(Exception):
    pass


def measure(cell, tmp_path, vdd=1.2, vssh=0.5):
    # place the deck beside a stand-in cell, as signoff places it beside ip/
    benches = tmp_path / "benches"
    benches.mkdir()
    (tmp_path / "ip").mkdir()
    if cell is not None:
        shutil.copy(os.path.join(CASES, cell), tmp_path / "ip" / "bitcell.sp")

    # prepend the parameters after the title line
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    deck = benches / "run.sp"
    deck.write_text(f"{title}\n.param vdd={vdd}\n.param vssh={vssh}\n{body}")

    print(f"running the bench on {cell} at {vdd} V")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=benches, capture_output=True,
                            text=True, timeout=120)
    values = re.findall(r"^snm_mv = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(values) != 1:
        raise BenchError(f"no single snm_mv (exit {result.returncode}): {result.stdout[-400:]}")
    print(f"snm_mv = {values[0]}")
    return float(values[0])


def test_square_butterfly_known_answer(tmp_path):
    # steps at 0.85 V between 0.5 and 1.2 V leave 350 mV squares in both lobes
    assert measure("snm_even.sp", tmp_path) == pytest.approx(350, abs=5)


@pytest.mark.parametrize("cell", ["snm_skew_q.sp", "snm_skew_qb.sp"])
def test_smaller_lobe_in_either_order(cell, tmp_path):
    # thresholds 0.95 V and 0.8 V give lobes of 400 and 250 mV, one order each
    assert measure(cell, tmp_path) == pytest.approx(250, abs=5)


def test_supply_sets_the_swing(tmp_path):
    # at 1.08 V both lobes of the same cell shrink to 230 mV
    assert measure("snm_even.sp", tmp_path, vdd=1.08) == pytest.approx(230, abs=5)


@pytest.mark.parametrize("cell", ["snm_renamed.sp", "snm_stuck.sp", None])
def test_bad_cell_raises(cell, tmp_path):
    with pytest.raises(BenchError):
        measure(cell, tmp_path)
