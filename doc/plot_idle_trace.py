#!/usr/bin/env python3
# Idle ratio after an access

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRACE = re.compile(r"^trace after_us (\S+) ratio (\S+) pa_per_bit (\S+)\s*$")


class TraceError(ValueError):
    pass


def read_trace(text):
    """Windows of the idle bench's log as (time after the access in us, ratio), and the settled
    ratio, which the bench prints last."""
    points, settled = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("trace"):
            continue
        match = TRACE.match(line)
        if not match:
            raise TraceError(f"line {number}: unreadable trace line: {line!r}")
        when, ratio, _ = match.groups()
        try:
            ratio = float(ratio)
            when = None if when == "settled" else float(when)
        except ValueError:
            raise TraceError(f"line {number}: not a number: {line!r}") from None
        if not math.isfinite(ratio) or ratio <= 0:
            raise TraceError(f"line {number}: ratio {ratio} is not a positive number")
        if when is None:
            settled = ratio
        elif settled is not None or (points and when <= points[-1][0]):
            raise TraceError(f"line {number}: windows out of order")
        else:
            points.append((when, ratio))
    if not points or settled is None:
        raise TraceError("no trace windows and settled ratio in the log")
    return points, settled


def main():
    parser = argparse.ArgumentParser(description="plot the idle ratio against the time after an access")
    parser.add_argument("logs", nargs="+", help="CORNER=RUN_LOG, one for each corner")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "idle-ratio.png"))
    args = parser.parse_args()

    # read each corner's windows
    traces = []
    for item in args.logs:
        corner, _, path = item.partition("=")
        if not path:
            parser.error(f"expected CORNER=RUN_LOG, got {item!r}")
        print(f"reading {corner} from {path}")
        with open(path) as log:
            points, settled = read_trace(log.read())
        traces.append((corner, points, settled))

    # draw the ratio on a log time axis
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, points, settled in traces:
        line, = axes.plot([p[0] for p in points], [p[1] for p in points], "o-", label=corner)
        axes.axhline(settled, color=line.get_color(), linestyle="--", linewidth=0.8,
                     label=f"{corner} settled")
    axes.axhline(8, color="black", linewidth=0.8, label="limit at tt")
    axes.set_xscale("log")
    axes.set_xlabel("time after the last access (us)")
    axes.set_ylabel("leakage ratio")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
