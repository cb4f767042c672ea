#!/usr/bin/env python3
"""Address decode bench"""
import argparse
import pathlib

import gen_netlists
import gen_read_bench
import gen_rw_bench as rw

ROWS = 16
COLUMNS = 16
ADDRESS_BITS = 4
ALL_BITS = 2 ** ADDRESS_BITS - 1
HOLD_NS = 0.3
CLOSED_V = 0.2
STEP_PS = 50
MAX_STEP_NS = 1
# wiring of the drawn row's nets to every other net, summed from its extraction in the
# clean-clone run of 853c7f8; the row's devices are in row_load itself
WIRE_FF = {"WL": 28.9, "SEL": 35.7, "MKOK": 20.4, "MK": 55.0, "HD": 43.1}
# input pins of the sequencer's write-data cells, fF (kit Liberty, typical 1.20 V 25 C)
PIN_FF = {("sg13g2_dfrbpq_1", 1): 2.770, ("sg13g2_dfrbpq_1", 2): 1.420, ("sg13g2_dfrbpq_1", 3): 5.087,
          ("sg13g2_dlhrq_1", 1): 2.127, ("sg13g2_dlhrq_1", 2): 2.189, ("sg13g2_dlhrq_1", 3): 2.946,
          ("sg13g2_buf_2", 1): 2.619}
SEQUENCER = pathlib.Path(__file__).resolve().parent.parent / "ip" / "seq.sp"


def bus(name, width):
    return " ".join(gen_netlists.bus(name, width))


def single_bit_circuit(start=0):
    """Addresses of a closed walk that takes every one-bit change of the address cube once in each
    direction (Hierholzer's algorithm, lowest bit first)."""
    unused = {address: [address ^ (1 << bit) for bit in reversed(range(ADDRESS_BITS))]
              for address in range(2 ** ADDRESS_BITS)}
    stack, walk = [start], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def address_sequence():
    """The one-bit circuit with two round trips to the complement address inserted."""
    sequence = []
    for index, address in enumerate(single_bit_circuit()):
        sequence.append(address)
        if index % 32 == 5:
            sequence += [address ^ ALL_BITS, address]
    return sequence


def hold_cycles(sequence):
    """Cycles whose address arrives just after the previous edge instead of a setup time before
    its own: every third cycle, and the first change to the complement address."""
    cycles = set()
    for cycle in range(1, len(sequence)):
        change = sequence[cycle] ^ sequence[cycle - 1]
        if cycle % 3 == 0 or (change == ALL_BITS and not any(
                sequence[earlier] ^ sequence[earlier - 1] == ALL_BITS for earlier in range(1, cycle))):
            cycles.add(cycle)
    return cycles


def directed_changes(sequence):
    return [(old, new) for old, new in zip(sequence, sequence[1:]) if old != new]


def operations(sequence):
    writes = [rw.Write(address, rw.unique_word(address) ^ (0xFFFF * (cycle % 2)))
              for cycle, address in enumerate(sequence)]
    return writes + [rw.Idle()]


def address_points(levels, hold):
    """PWL points of one address input: cycle k's level arrives SETUP_NS before its own rise, or
    HOLD_NS after the previous rise for the cycles in hold."""
    points = [(0.0, levels[0])]
    current = levels[0]
    for cycle, level in enumerate(levels):
        if level == current:
            continue
        start = rw.rise_ns(cycle - 1) + HOLD_NS if cycle in hold else rw.rise_ns(cycle) - rw.SETUP_NS
        points += [(start, current), (start + rw.EDGE_NS, level)]
        current = level
    return points


def stimulus(sequence):
    operation_list = operations(sequence)
    hold = hold_cycles(sequence)
    text = ["* stimulus through kit buffers on the bench supply"]
    text.append(rw.pwl_source("CLK_SRC", "clk_src", rw.clock_points(len(operation_list))))
    text.append("XBCLK CLK clk_src VB 0 sg13g2_buf_8")
    release = rw.rise_ns(0) - rw.PERIOD_NS - rw.SETUP_NS
    text.append(rw.pwl_source("RST_SRC", "rst_src", [(0.0, 0), (release, 0), (release + rw.EDGE_NS, 1)]))
    text.append("XBRST RST_N rst_src VB 0 sg13g2_buf_2")
    for name, levels in rw.input_levels(operation_list).items():
        if name.startswith("A"):
            points = address_points(levels, hold)
        else:
            points = rw.pwl(levels, rw.rise_ns(0) - rw.SETUP_NS)
        text.append(rw.pwl_source(f"{name}_SRC", f"{name.lower()}_src", points))
        text.append(f"XB{name} {name} {name.lower()}_src VB 0 sg13g2_buf_2")
    return "\n".join(text)


def windows(sequence):
    """Check windows as (start ns, stop ns, row that must open, row that must deselect, CLK rise ns).

    A write's word line opens after the CLK fall of its cycle and closes after the next rise, so
    each window runs from one CLK fall to the next. The first address is already on the inputs at
    the first edge after reset, which writes it once more. -1 means no row."""
    for address in sequence:
        if not isinstance(address, int) or not 0 <= address < ROWS:
            raise ValueError(f"address {address!r} out of range")
    half = rw.PERIOD_NS / 2
    release = rw.rise_ns(0) - rw.PERIOD_NS - rw.SETUP_NS
    cycles = [(-1, sequence[0])] + list(enumerate(sequence))
    result = [(release, rw.rise_ns(-1) + half, -1, -1, rw.rise_ns(-1))]
    for index, (cycle, address) in enumerate(cycles):
        previous = cycles[index - 1][1] if index and cycles[index - 1][1] != address else -1
        result.append((rw.rise_ns(cycle) + half, rw.rise_ns(cycle + 1) + half, address, previous,
                       rw.rise_ns(cycle)))
    last = len(sequence)
    result.append((rw.rise_ns(last) + half, rw.rise_ns(last + 1), -1, -1, rw.rise_ns(last)))
    return result


def compose(name, values, unit=""):
    # compose reads "1 -1" as one difference, so negative values go in parentheses
    words = [f"({value:g}{unit})" if value < 0 else f"{value:g}{unit}" for value in values]
    return gen_netlists.wrap(words, f"compose {name} values")


def row_load():
    lines = ["* a row's select, source-line and word-line loads, without its storage",
             ".subckt row_load WL SEL MKOK BLP VDDA VDD VDDS VSSS VSSH VSS",
             "XCTL SEL WL MK HD MKOK VDD VDDS VSSS VSS slctl"]
    lines += [f"XD{group} SL{group} MK HD VSSH VSS sldrv" for group in range(COLUMNS // 4)]
    # Each group's four cells are lumped into devices of four times the width, which load WL,
    # BLP and SL alike and keep the bench short.
    lines.append("* each group: the pass gates and pull-downs on the stored 0s, the pass gates on the stored 1s")
    for group in range(COLUMNS // 4):
        lines.append(f"XPGL{group} BLP WL QL{group} VSS sg13_lv_nmos w={4 * 0.15:g}u l=0.13u")
        lines.append(f"XPD{group} QL{group} VDDA SL{group} VSS sg13_lv_nmos w={4 * 0.30:g}u l=0.13u")
        lines.append(f"XPGH{group} BLP WL VDDA VSS sg13_lv_nmos w={4 * 0.15:g}u l=0.13u")
    lines += [f"XC{net} {net} VSS cparasitic c={value:g}f" for net, value in WIRE_FF.items()]
    lines.append(".ends row_load")
    return "\n".join(lines)


def address_path(text):
    """The sequencer without its write-data path: the cells behind the DW outputs whose inputs
    are neither CLK, WLEN nor WREN (the data registers, write latches and write buffers), each
    input net they leave loaded by their pin capacitance."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    header = [line.split() for line in joined if line.lower().startswith(".subckt")]
    instances = [line.split() for line in joined if line.startswith("X")]
    if len(header) != 1:
        raise ValueError("the sequencer must hold one subcircuit")
    timing = {"CLK", "WLEN", "WREN"}
    driver = {words[1]: words for words in instances}
    dropped, todo = [], [words for words in instances if words[1].startswith("DW")]
    if not todo:
        raise ValueError("no cell drives a DW output")
    while todo:
        words = todo.pop()
        if words in dropped or timing & set(words[2:-3]):
            continue
        dropped.append(words)
        todo += [driver[net] for net in words[2:-3] if net in driver]
    kept = [words for words in instances if words not in dropped]
    loads = {}
    for words in dropped:
        for pin, net in enumerate(words[1:-3]):
            if pin and net not in {other[1] for other in dropped}:
                loads[net] = loads.get(net, 0.0) + PIN_FF[(words[-1], pin)]
    used = {net for words in kept for net in words[1:-1]}
    if any(words[1] in used for words in dropped):
        raise ValueError("a write-data cell drives the address path")
    lines = [gen_netlists.wrap(header[0][2:], ".subckt seq_address")]
    lines += [gen_netlists.wrap(words[1:], words[0]) for words in kept]
    lines += [f"CL_{net} {net} VSS {value:.4g}f" for net, value in sorted(loads.items())]
    return "\n".join(["* the sequencer less its write-data path, generated from ip/seq.sp"] + lines + [".ends seq_address"])


def circuit():
    lines = ["* sequencer and replica word line",
             gen_netlists.wrap(["CLK", "RST_N", "CE", "WE", bus("A", ADDRESS_BITS), bus("D", COLUMNS),
                                "WLOFF", " ".join(gen_netlists.predecoded_lines()), bus("DW", COLUMNS),
                                "WLEN PRE_N WREN SAE VDD 0 seq_address"], "XSEQ"),
             "XREP WLEN WLOFF VDD 0 replica", "",
             "* row decoders, their own select rails and their rows",
             "* The columns are left out to keep the bench short, so PRE_N, WREN, SAE and DW drive no load."]
    for row in range(ROWS):
        lines += gen_netlists.row_select(row, ground="0")
        lines.append(f"XRL{row} WL{row} SEL{row} MKOK{row} BLP VDDA VDD VDDS{row} VSSS{row} VSSH 0 row_load")
    return "\n".join(lines)


def fresh_selections(expected):
    """Rows that open in a window after at least two windows of another row, or -1, so that
    their select rails have had a cycle to go off before they turn on again."""
    fresh = []
    for index, row in enumerate(expected):
        earlier = expected[max(0, index - 2):index]
        fresh.append(row if row >= 0 and row not in earlier else -1)
    return fresh


def checks(sequence):
    """Control lines: a loop over the check windows for every row."""
    spans = windows(sequence)
    lines = [compose("starts", [span[0] for span in spans], "n"),
             compose("stops", [span[1] for span in spans], "n"),
             compose("expected", [span[2] for span in spans]),
             compose("previous", [span[3] for span in spans]),
             compose("rises", [span[4] for span in spans], "n"),
             compose("fresh", fresh_selections([span[2] for span in spans]))]
    open_terms = " + ".join(f"(v(wl{row}) gt {CLOSED_V:g})" for row in range(ROWS))
    lines += [f"let open_rows = {open_terms}",
              "let two_open = open_rows gt 1",
              "let clock_low = v(clk) lt vhalf",
              "let wrong_wl = 0",
              "let wl_checks = 0",
              "let overlap_ns = 0",
              # stays negative, and so fails, unless some deselection is measured
              "let sel_fall_ns = -1000",
              "let deselections = 0",
              "let sel_rise_ns = -1000",
              "let vdds_on_ns = -1000",
              "let vsss_on_ns = -1000",
              "let selections = 0"]

    # longest overlap of two open word lines in a window
    lines += ["let k = 0",
              "while k < length(expected)",
              "let start = starts[k]",
              "let stop = stops[k]",
              "meas tran overlap integ two_open from=$&start to=$&stop",
              gen_read_bench.larger("overlap_ns", "overlap * 1e9"),
              "let k = k + 1",
              "end"]

    # word lines against the expected row, and the old row's SEL from the CLK rise
    rows = " ".join(str(row) for row in range(ROWS))
    lines += [f"foreach row {rows}",
              "let selected = v(sel$row) gt vhalf",
              "let k = 0",
              "while k < length(expected)",
              "let start = starts[k]",
              "let stop = stops[k]",
              "meas tran peak max v(wl$row) from=$&start to=$&stop",
              "if expected[k] eq $row",
              "let wrong_wl = wrong_wl + (peak lt vopen)",
              "else",
              f"let wrong_wl = wrong_wl + (peak gt {CLOSED_V:g})",
              "end",
              "let wl_checks = wl_checks + 1",
              "if previous[k] eq $row",
              "let edge = rises[k]",
              f"let edge_end = edge + {rw.PERIOD_NS / 2:g}n",
              f"let cycle_end = edge + {rw.PERIOD_NS:g}n",
              "meas tran sel_high integ selected from=$&edge to=$&cycle_end",
              "meas tran clock_wait integ clock_low from=$&edge to=$&edge_end",
              gen_read_bench.larger("sel_fall_ns", "(sel_high - clock_wait) * 1e9"),
              "let deselections = deselections + 1",
              "end",
              # CLK rise to SEL at half VDD, then SEL to VDDS at 90 % and VSSS at 10 % of VDD
              "if fresh[k] eq $row",
              "let edge = rises[k]",
              # a row that the first edge after reset finds already selected has no edge to time
              "meas tran sel_before find v(sel$row) at=$&edge",
              "meas tran vdds_before find v(vdds$row) at=$&edge",
              "meas tran vsss_before find v(vsss$row) at=$&edge",
              "let ready = (sel_before lt vhalf) * (vdds_before lt vrail) * (vsss_before gt vfloor)",
              "if ready",
              "meas tran sel_up when v(sel$row)=vhalf rise=1 td=$&edge",
              "meas tran vdds_up when v(vdds$row)=vrail rise=1 td=$&edge",
              "meas tran vsss_down when v(vsss$row)=vfloor fall=1 td=$&edge",
              gen_read_bench.larger("sel_rise_ns", "(sel_up - edge) * 1e9"),
              gen_read_bench.larger("vdds_on_ns", "(vdds_up - sel_up) * 1e9"),
              gen_read_bench.larger("vsss_on_ns", "(vsss_down - sel_up) * 1e9"),
              "let selections = selections + 1",
              "end",
              "end",
              "let k = k + 1",
              "end",
              "end"]
    for name in ["wrong_wl", "overlap_ns", "sel_fall_ns", "wl_checks", "deselections", "sel_rise_ns",
                 "vdds_on_ns", "vsss_on_ns", "selections"]:
        lines.append(f'echo "{name} = $&{name}"')
    return lines


def deck(sequence=None, sequencer=SEQUENCER):
    sequence = address_sequence() if sequence is None else sequence
    text = ["* decode: every address change through the sequencer and 16 row decoders",
            "* generated by scripts/gen_decode_bench.py; do not edit",
            ".include ../ip/replica.sp", ".include ../ip/slsw.sp", ".include ../ip/rowdrv.sp",
            ".include ../ip/slctl.sp", ".include ../ip/sldrv.sp", "",
            # the write-data path is a third of the sequencer's transistors and takes no part in decode
            address_path(pathlib.Path(sequencer).read_text()), "", row_load(), ""]
    text += ["* supplies", "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdd}", "VVSSH VSSH 0 {vssh}",
             "VBLP BLP 0 {vdd}", "VBENCH VB 0 {vdd}", ""]
    text += [circuit(), "", stimulus(sequence), "", rw.MACRO_OPTIONS]
    text += control(sequence) + [".end", ""]
    return "\n".join(text)


def control(sequence):
    """The control block: a transient to one cycle after the last write, then the checks."""
    if not sequence:
        raise ValueError("no addresses")
    stop = rw.rise_ns(len(sequence) + 1)
    text = [".csparam vhalf={vdd/2}", ".csparam vopen={0.8*vdd}", ".csparam vrail={0.9*vdd}",
            ".csparam vfloor={0.1*vdd}", ".control"]
    nodes = ["v(clk)"] + [f"v({net}{row})" for net in ("wl", "sel", "vdds", "vsss") for row in range(ROWS)]
    # control lines take no continuation, so each wrapped line is a save of its own
    text += gen_netlists.wrap(nodes, "save").replace("\n+", "\nsave").splitlines()
    text.append(f"tran {STEP_PS}p {stop:g}n 0 {MAX_STEP_NS:g}n")
    return text + checks(sequence) + [".endc"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=pathlib.Path(__file__).resolve().parent.parent, type=pathlib.Path)
    args = parser.parse_args()
    sequence = address_sequence()
    print(f"{len(directed_changes(sequence))} address changes, {len(hold_cycles(sequence))} of them just after an edge")
    path = args.root / "benches" / "decode.sp"
    path.write_text(deck(sequence, args.root / "ip" / "seq.sp"))
    print(f"wrote benches/{path.name}")


if __name__ == "__main__":
    main()
