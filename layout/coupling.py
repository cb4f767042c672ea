#!/usr/bin/env python3
# Bitline coupling of the extracted row

import argparse
import re
import sys

BITLINE = re.compile(r"(BLB?)(\d+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpanum])?[fF]?", text)
    if not match:
        raise NetlistError(f"cannot read capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitors(path):
    """Every capacitor of an extracted netlist as (net, net, farads)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    found = []
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"{path}:{number}: cannot read capacitor line {line!r}")
        found.append((words[1], words[2], value(words[3])))
    if not found:
        raise NetlistError(f"{path}: no capacitors")
    return found


def column(net):
    match = BITLINE.match(net)
    return int(match.group(2)) if match else None


def coupling(elements):
    """For each bitline: (total, to other columns' bitlines, to its own pair, worst neighbour)."""
    totals, other, own, worst = {}, {}, {}, {}
    for first, second, farads in elements:
        for net, far in ((first, second), (second, first)):
            if column(net) is None:
                continue
            totals[net] = totals.get(net, 0.0) + farads
            if column(far) is None:
                continue
            if column(far) == column(net):
                own[net] = own.get(net, 0.0) + farads
            else:
                other[net] = other.get(net, 0.0) + farads
                if farads > worst.get(net, ("", 0.0))[1]:
                    worst[net] = (far, farads)
    if not totals:
        raise NetlistError("no bitline (BLn or BLBn) in the netlist")
    return {net: (totals[net], other.get(net, 0.0), own.get(net, 0.0), worst.get(net, ("none", 0.0)))
            for net in totals}


def worst(figures):
    """The bitline whose coupling to other columns is the largest share of its total, and that share."""
    net = max(figures, key=lambda name: figures[name][1] / figures[name][0])
    return net, figures[net][1] / figures[net][0]


def order(net):
    match = BITLINE.match(net)
    return int(match.group(2)), match.group(1)


def main():
    parser = argparse.ArgumentParser(description="print each bitline's extracted coupling")
    parser.add_argument("netlist")
    args = parser.parse_args()
    try:
        figures = coupling(capacitors(args.netlist))
    except NetlistError as error:
        print(f"error: {error}")
        return 2

    print(f"reading {args.netlist}")
    print(f"{'bitline':8} {'total fF':>9} {'others fF':>10} {'own pair fF':>12} {'share':>6}  largest")
    for net in sorted(figures, key=order):
        total, other, own, (far, farads) = figures[net]
        print(f"{net:8} {total * 1e15:9.3f} {other * 1e15:10.3f} {own * 1e15:12.3f}"
              f" {other / total:6.1%}  {far} {farads * 1e15:.3f}")
    net, share = worst(figures)
    print(f"worst_share = {share:.4f} on {net}")
    print(f"worst_other_ff = {max(f[1] for f in figures.values()) * 1e15:.3f}")
    print(f"least_total_ff = {min(f[0] for f in figures.values()) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
