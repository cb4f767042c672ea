"""Idle ratio trace reader"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plot_idle_trace  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_known_windows():
    points, settled = plot_idle_trace.read_trace(case("idle_trace.log"))
    assert points == [(0.15, 2.5), (0.35, 4.25), (9.5, 8.5)]
    assert settled == 9.75


def test_windows_out_of_order_fail():
    with pytest.raises(plot_idle_trace.TraceError, match="out of order"):
        plot_idle_trace.read_trace(case("idle_trace_swapped.log"))


def test_garbled_line_fails():
    with pytest.raises(plot_idle_trace.TraceError, match="line 2"):
        plot_idle_trace.read_trace(case("idle_trace_garbled.log"))


def test_missing_settled_ratio_fails():
    with pytest.raises(plot_idle_trace.TraceError, match="settled"):
        plot_idle_trace.read_trace(case("idle_trace_no_settled.log"))


def test_empty_log_fails():
    with pytest.raises(plot_idle_trace.TraceError):
        plot_idle_trace.read_trace("")


def test_negative_ratio_fails():
    with pytest.raises(plot_idle_trace.TraceError, match="positive"):
        plot_idle_trace.read_trace("trace after_us 0.1 ratio -2 pa_per_bit 1\n"
                                   "trace after_us settled ratio 9 pa_per_bit 1\n")


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plot_idle_trace.py", f"tt={tmp_path / 'none.log'}",
                                      "--output", str(tmp_path / "out.png")])
    with pytest.raises(FileNotFoundError):
        plot_idle_trace.main()
