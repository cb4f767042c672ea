# Idle source-line bench: its measurement on stand-in source lines

import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import gen_macro_sl_bench as bench  # noqa: E402

VSSH = 0.5


class BenchError(Exception):
    pass


def stand_in(shapes):
    """Stand-in macro whose source lines sit at VSSH unless shapes gives (row, group) PWL points."""
    lines = [".param vdd=1.2 vssh=0.5", ".subckt array"]
    for row in range(bench.ROWS):
        for group in range(bench.GROUPS):
            points = shapes.get((row, group), [(0, VSSH)])
            words = " ".join(f"{time:g}n {level:g}" for time, level in points)
            lines.append(f"V{row}_{group} sl{row}_{group} 0 PWL({words})")
    lines += [".ends array", ".subckt macro", "XARR array", ".ends macro", "XDUT macro"]
    lines += [f"VQ{bit} q{bit} 0 0" for bit in range(16)]
    return "\n".join(lines)


def measure(shapes, tmp_path, deck=None):
    text = deck or bench.deck()
    control = text[text.index(".csparam vhalf"):]
    (tmp_path / "run.sp").write_text("* stand-in\n" + stand_in(shapes) + "\n" + control)
    print(f"running the bench's measurement on {len(shapes)} shaped lines")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or "sl_idle_mv" not in figures or "sl_kick_mv" not in figures:
        raise BenchError(f"no figures (exit {result.returncode}): {result.stdout[-400:]}")
    print({name: figures[name] for name in ("sl_idle_mv", "sl_kick_mv")})
    return {name: float(value) for name, value in figures.items() if re.match(r"^[-+.\deE]+$", value)}


def test_lines_at_vssh_give_zero(tmp_path):
    figures = measure({}, tmp_path)
    assert figures["sl_idle_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["sl_kick_mv"] == pytest.approx(0, abs=1e-3)


def test_a_line_held_off_vssh_is_found_in_its_row(tmp_path):
    figures = measure({(3, 2): [(0, VSSH), (60, VSSH), (61, VSSH + 0.035)]}, tmp_path)
    assert figures["sl_idle_mv"] == pytest.approx(35, abs=0.5)
    assert figures["row3_mv"] == pytest.approx(35, abs=0.5)
    assert figures["row4_mv"] == pytest.approx(0, abs=1e-3)


def test_a_line_below_vssh_counts_as_much_as_above(tmp_path):
    figures = measure({(14, 0): [(0, VSSH), (60, VSSH), (61, VSSH - 0.040)]}, tmp_path)
    assert figures["sl_idle_mv"] == pytest.approx(40, abs=0.5)


def test_a_short_kick_is_printed_but_not_judged_settled(tmp_path):
    kick = [(0, VSSH), (47, VSSH), (47.5, VSSH + 0.030), (48.5, VSSH)]
    figures = measure({(0, 1): kick}, tmp_path)
    assert figures["sl_idle_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["sl_kick_mv"] == pytest.approx(30, abs=0.5)


def test_an_accessed_row_counts_only_until_its_selection(tmp_path):
    # row 5 is first selected at the CLK rise of 35 ns
    after = measure({(5, 0): [(0, VSSH), (36, VSSH), (37, 0.0)]}, tmp_path)
    assert after["sl_idle_mv"] == pytest.approx(0, abs=1e-3)
    before = measure({(5, 0): [(0, VSSH), (33, VSSH), (34, 0.0)]}, tmp_path)
    assert before["sl_idle_mv"] == pytest.approx(500, abs=1)


def test_a_missing_source_line_fails(tmp_path):
    deck = bench.deck().replace("xdut.xarr.sl{$row}_{$group}", "xdut.xarr.sl{$row}_{$group}_missing")
    figures = measure({}, tmp_path, deck)
    assert figures["sl_idle_mv"] >= 1000 and figures["sl_kick_mv"] >= 1000


def test_a_deck_without_its_figures_fails(tmp_path):
    with pytest.raises(BenchError):
        measure({}, tmp_path, bench.deck().replace('echo "sl_kick_mv', 'echo "kick'))


def test_samples_end_every_cycle_from_the_first_reset_cycle():
    samples = bench.sample_times(bench.OPERATIONS)
    assert samples[0] == pytest.approx(4.5)
    assert samples[-1] == pytest.approx(94.5)
    assert all(later - earlier == pytest.approx(10) for earlier, later in zip(samples, samples[1:]))


def test_the_first_cycle_must_be_idle():
    with pytest.raises(ValueError):
        bench.idle_windows([bench.Write(5, 1), bench.Idle()])
