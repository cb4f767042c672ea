#!/usr/bin/env python3
"""Disturb bench: select, read and deselect of one row, then a write to another row"""
import argparse
import pathlib

import gen_netlists

COLUMNS = 16
ADDRESS_BITS = 4
IDLE_ROWS = 14
PERIOD_NS = 10.0
EDGE_NS = 0.1
STEP_PS = 10
MAX_STEP_PS = 200

# the rows differ in A3 alone, so PB alone changes and its complement line deselects the read row
# (the read bench changes every address bit at once)
READ_ROW = 10
WRITTEN_ROW = 2
# two ones and two zeros on every source line, each group in another order
READ_WORD = 0xC6A9

# CLK rises at 5, 15, 25 and 35 ns: the read, the write, the idle cycle that completes the write
SELECT_NS = 5.0
DESELECT_NS = 15.0
WRITE_END_NS = 25.0
STOP_NS = 40.0
# deselection must be over within one cycle
RETURN_NS = 10.0
BAND_V = 0.01

# charge an idle drawn row takes on each bitline, as a capacitance: wiring summed from the
# extraction and averaged over the columns (BL 1.4 to 2.8 fF, BLB 3.1 to 3.2 fF) plus the pass
# gate's drain; the idle rows' select rails are their own and stay off
IDLE_ROW_FF = {"BL": 2.3, "BLB": 3.3}
ROWS = 2 ** ADDRESS_BITS


def bit(word, column):
    return (word >> column) & 1


def check_setup(read_row, written_row, word):
    for row in (read_row, written_row):
        if not 0 <= row < 2 ** ADDRESS_BITS:
            raise ValueError(f"row {row} out of range")
    if read_row == written_row:
        raise ValueError("the written row must differ from the read row")
    if not 0 < word < 2 ** COLUMNS - 1:
        raise ValueError(f"word {word:#x} must hold both ones and zeros")
    for group in range(COLUMNS // 4):
        nibble = (word >> (4 * group)) & 0xF
        if nibble in (0, 0xF):
            raise ValueError(f"source line {group} would see one data value only")


def line_points(read_row, written_row, group, line):
    """PWL points of predecoded line PA (group "A", A[1:0]) or PB (group "B", A[3:2]) number
    line: idle, read row, written row, idle, and low whenever no row is addressed."""
    def level(row):
        if row is None:
            return 0
        return int((row % 4 if group == "A" else row // 4) == line)

    sequence = [(SELECT_NS, level(read_row)), (DESELECT_NS, level(written_row)), (WRITE_END_NS, 0)]
    points = [(0.0, 0)]
    current = 0
    for time, value in sequence:
        if value != current:
            points += [(time, current), (time + EDGE_NS, value)]
            current = value
    return points


def pulse(start, stop):
    return [(0.0, 0), (start, 0), (start + EDGE_NS, 1), (stop, 1), (stop + EDGE_NS, 0)]


def source(name, node, points):
    if len(points) == 1:
        return f"V{name} {node} 0 {'{vdd}' if points[0][1] else 0}"
    words = [f"{time:g}n {{vdd}}" if level else f"{time:g}n 0" for time, level in points]
    return gen_netlists.wrap(words + [")"], f"V{name} {node} 0 PWL(")


def circuit(read_row, written_row):
    bitlines = gen_netlists.bus("BL", COLUMNS) + gen_netlists.bus("BLB", COLUMNS)
    text = ["* every row's decoder and select rails; the read and written rows are drawn"]
    for row in range(ROWS):
        rails = [f"VDDS{row}", f"VSSS{row}"]
        drawn = row in (read_row, written_row)
        # an undrawn row's word gate is held shut, so MKOK is tied low
        decoder, switch = gen_netlists.row_select(row, ground="0", ready=None if drawn else "0", decoder="XD")
        text += [switch, decoder]
        if drawn:
            supplies = ["VDDA", "VDD"] + rails + ["VSSH", "0"]
            text.append(gen_netlists.wrap([f"WL{row}", f"SEL{row}", f"MKOK{row}"] + bitlines
                                          + [f"SL{row}_{group}" for group in range(4)] + supplies + ["row"],
                                          f"XR{row}"))
    text += ["", "* columns"]
    for column in range(COLUMNS):
        text.append(f"XCP{column} BL{column} BLB{column} PRE_N DONE{column} WREN DW{column} VDD 0 colpre")
        text.append(f"XSA{column} BL{column} BLB{column} SAE Q{column} DONE{column} VDD 0 sa")
        text.append(f"XQL{column} QL{column} Q{column} VB 0 sg13g2_inv_1")
    text += ["", "* the undrawn rows on the bitlines"]
    load = {line: (ROWS - 2) * value for line, value in IDLE_ROW_FF.items()}
    for column in range(COLUMNS):
        text.append(f"XCI{column} BL{column} 0 cparasitic c={load['BL']:g}f")
        text.append(f"XCIB{column} BLB{column} 0 cparasitic c={load['BLB']:g}f")
    return text


def stimulus(read_row, written_row, word):
    text = ["* controls as the sequencer drives them, through kit cells on the bench supply",
            "* as in the sequencer, each PA/PB line has a buf_2 and its complement an inv_2 on one node"]
    for group in ("A", "B"):
        for line in range(4):
            node = f"p{group.lower()}{line}_src"
            text.append(source(f"P{group}{line}_SRC", node, line_points(read_row, written_row, group, line)))
            text.append(f"XBP{group}{line} P{group}{line} {node} VB 0 sg13g2_buf_2")
            text.append(f"XBN{group}{line} N{group}{line} {node} VB 0 sg13g2_inv_2")
    controls = [("WLEN", pulse(SELECT_NS + PERIOD_NS / 2, DESELECT_NS)
                 + [(DESELECT_NS + PERIOD_NS / 2, 0), (DESELECT_NS + PERIOD_NS / 2 + EDGE_NS, 1),
                    (WRITE_END_NS, 1), (WRITE_END_NS + EDGE_NS, 0)], "sg13g2_buf_4"),
                ("PRE_N", pulse(SELECT_NS + PERIOD_NS / 2, WRITE_END_NS), "sg13g2_buf_4"),
                ("WREN", pulse(DESELECT_NS + PERIOD_NS / 2, WRITE_END_NS), "sg13g2_buf_4"),
                ("SAE", pulse(DESELECT_NS, DESELECT_NS + PERIOD_NS / 2), "sg13g2_buf_4")]
    for name, points, buffer in controls:
        text.append(source(f"{name}_SRC", f"{name.lower()}_src", points))
        text.append(f"XB{name} {name} {name.lower()}_src VB 0 {buffer}")

    # write data changes right after the edge that deselects the read row
    for column in range(COLUMNS):
        points = [(0.0, bit(word, column))]
        if not bit(word, column):
            points += [(DESELECT_NS + 0.2, 0), (DESELECT_NS + 0.2 + EDGE_NS, 1)]
        else:
            points += [(DESELECT_NS + 0.2, 1), (DESELECT_NS + 0.2 + EDGE_NS, 0)]
        text.append(source(f"DW{column}_SRC", f"dw{column}_src", points))
        text.append(f"XBDW{column} DW{column} dw{column}_src VB 0 sg13g2_buf_2")
    return text


def initial_conditions(word, rows=(READ_ROW, WRITTEN_ROW)):
    """Both rows hold the read word in retention, so the write flips every cell of the written row."""
    words = []
    for row in rows:
        for column in range(COLUMNS):
            true, complement = ("{vdd}", "{vssh}") if bit(word, column) else ("{vssh}", "{vdd}")
            words.append(f"v(xr{row}.xc{column}_q)={true} v(xr{row}.xc{column}_qb)={complement}")
    for column in range(COLUMNS):
        words.append(f"v(xsa{column}.ql)=0 v(xsa{column}.qlb)={{vdd}}")
    return ".ic " + "\n+ ".join(words)


def smaller(name, value):
    """Control line keeping the smaller of a running figure and a new value."""
    return f"let {name} = ({name} + {value} - abs({name} - ({value}))) / 2"


def larger(name, value):
    """Control line keeping the larger of a running figure and a new value."""
    return f"let {name} = ({name} + {value} + abs({name} - ({value}))) / 2"


def stored_difference(row, column, word):
    """Vector of a cell's stored-node difference, positive while it holds its bit of word."""
    true, complement = f"v(xr{row}.xc{column}_q)", f"v(xr{row}.xc{column}_qb)"
    return f"{true} - {complement}" if bit(word, column) else f"{complement} - {true}"


def measures(read_row, written_row, word):
    end = f"{STOP_NS:g}n"
    window_end = f"{DESELECT_NS + RETURN_NS:g}n"
    text = []

    # edges of the access
    text.append(f"meas tran t_sel when v(sel{read_row})=vhalf rise=1")
    text.append(f"meas tran t_mkok when v(mkok{read_row})=vhalf rise=1")
    text.append(f"meas tran t_deselect when v(sel{read_row})=vhalf fall=1 from={DESELECT_NS:g}n")
    text.append(f"meas tran t_hd when v(xr{read_row}.hd)=vhigh rise=1 from={DESELECT_NS:g}n")
    text.append("let select_ns = (t_mkok - t_sel) * 1e9")
    text.append(f"let select_slack_ns = {SELECT_NS + PERIOD_NS / 2:g} - t_mkok * 1e9")
    text.append("let hd_return_ns = (t_hd - t_deselect) * 1e9")

    # stored nodes of the read row from select to the end of deselection
    text.append("let min_diff_mv = 1e6")
    text.append("let flipped = 0")
    for column in range(COLUMNS):
        text.append(f"let diff = {stored_difference(read_row, column, word)}")
        text.append(f"meas tran diff_least min diff from={SELECT_NS:g}n to={window_end}")
        text.append(smaller("min_diff_mv", "diff_least * 1000"))
        text.append(f"meas tran diff_end find diff at={end}")
        text.append("let flipped = flipped + (diff_end lt 0)")

    # the written row takes the inverse word
    text.append("let written = 0")
    for column in range(COLUMNS):
        text.append(f"let diff = {stored_difference(written_row, column, word ^ 0xFFFF)}")
        text.append(f"meas tran diff_end find diff at={end}")
        text.append("let written = written + (diff_end gt 0)")

    # the read itself, strobed before SAE falls
    text.append("let read_correct = 0")
    for column in range(COLUMNS):
        compare = "gt" if bit(word, column) else "lt"
        text.append(f"meas tran q_strobe find v(q{column}) at={DESELECT_NS + 4.5:g}n")
        text.append(f"let read_correct = read_correct + (q_strobe {compare} vhalf)")

    # source lines of the read row
    text.append("let sl_peak_mv = 0")
    text.append("let sl_under_mv = 0")
    text.append("let sl_return_ns = 0")
    for group in range(4):
        line = f"v(sl{read_row}_{group})"
        text.append(f"meas tran sl_high max {line} from={SELECT_NS:g}n to={end}")
        text.append(larger("sl_peak_mv", "(sl_high - vsource) * 1000"))
        text.append(f"meas tran sl_low min {line} from={SELECT_NS:g}n to={end}")
        text.append(larger("sl_under_mv", "-sl_low * 1000"))
        # the last time point outside the band; a line still outside at the end never returned
        text.append(f"let outside = abs({line} - vsource) gt {BAND_V:g}")
        text.append("let last_out = vecmax(time * outside)")
        text.append(f"meas tran sl_end find {line} at={end}")
        text.append(f"let back_ns = (last_out - t_deselect) * 1e9 + 1000 * (abs(sl_end - vsource) gt {BAND_V:g})")
        text.append(larger("sl_return_ns", "back_ns"))

    for name in ["flipped", "min_diff_mv", "sl_peak_mv", "sl_under_mv", "sl_return_ns", "hd_return_ns",
                 "written", "read_correct", "select_ns", "select_slack_ns"]:
        text.append(f'echo "{name} = $&{name}"')
    return text


def deck(read_row=READ_ROW, written_row=WRITTEN_ROW, word=READ_WORD):
    check_setup(read_row, written_row, word)
    text = ["* disturb: select, read and deselect of one row, then a write to another row",
            "* generated by scripts/gen_disturb_bench.py; do not edit",
            ".include ../ip/row.sp", ".include ../ip/rowdrv.sp", ".include ../ip/slsw.sp",
            ".include ../ip/colpre.sp", ".include ../ip/sa.sp", ""]
    text += ["* supplies", "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdd}", "VVSSH VSSH 0 {vssh}", "VBENCH VB 0 {vdd}", ""]
    text += circuit(read_row, written_row) + [""]
    text += stimulus(read_row, written_row, word) + [""]
    text += [initial_conditions(word, (read_row, written_row)), ""]
    text += [".options klu", ".csparam vhalf={vdd/2}", ".csparam vhigh={0.9*vdd}", ".csparam vsource={vssh}",
             ".control"]
    saves = [f"v(sel{read_row})", f"v(mkok{read_row})", f"v(xr{read_row}.hd)", f"v(xr{read_row}.mk)",
             f"v(wl{read_row})", f"v(wl{written_row})"]
    saves += [f"v(sl{read_row}_{group})" for group in range(4)]
    saves += [f"v({line})" for line in gen_netlists.predecoded_lines()]
    saves += [f"v(xr{row}.xc{column}_q) v(xr{row}.xc{column}_qb)" for row in (read_row, written_row)
              for column in range(COLUMNS)]
    saves += [f"v(q{column})" for column in range(COLUMNS)]
    text += [f"save {' '.join(saves[index:index + 8])}" for index in range(0, len(saves), 8)]
    text.append(f"tran {STEP_PS}p {STOP_NS:g}n 0 {MAX_STEP_PS}p")
    text += measures(read_row, written_row, word)
    text += [".endc", ".end", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=pathlib.Path(__file__).resolve().parent.parent, type=pathlib.Path)
    args = parser.parse_args()
    path = args.root / "benches" / "disturb.sp"
    path.write_text(deck())
    print(f"wrote benches/{path.name}")


if __name__ == "__main__":
    main()
