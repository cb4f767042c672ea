"""Read bench: one accessed row among 15 rows of opposite data"""

import gen_netlists

ROWS = 16
COLUMNS = 16
PERIOD_NS = 10.0
EDGE_NS = 0.1
# The run starts from the stored states with every other node at 0 V (uic), so the first CLK
# rise waits until supplies, rails and source lines have settled; every window starts there.
FIRST_RISE_NS = 15.0
# one operation a cycle from the first CLK rise: a read after a read, then a write and a read of
# the written word; the idle cycle completes the last read and deselects the row
OPERATIONS = ["read", "read", "write", "read", "idle"]
DESELECT_NS = FIRST_RISE_NS + PERIOD_NS * (len(OPERATIONS) - 1)
STOP_NS = DESELECT_NS + 25.0
STROBE_NS = 4.5


def bus(name, width):
    return " ".join(gen_netlists.bus(name, width))


def stored(row, column):
    """Bit held by a cell: the accessed row 0 holds alternate bits, every other row the inverse."""
    bit = column % 2
    return bit if row == 0 else 1 - bit


def rise_ns(cycle):
    return FIRST_RISE_NS + PERIOD_NS * cycle


def fall_ns(cycle):
    return rise_ns(cycle) + PERIOD_NS / 2


def check_operations(operations):
    """The sequence must hold a read after a read and a write followed by a read, and end idle."""
    for operation in operations:
        if operation not in ("read", "write", "idle"):
            raise ValueError(f"unknown operation {operation!r}")
    pairs = list(zip(operations, operations[1:]))
    if ("read", "read") not in pairs:
        raise ValueError("no read after a read")
    if ("write", "read") not in pairs:
        raise ValueError("no read after a write")
    if operations[-1] != "idle":
        raise ValueError("the last read must be completed by an idle cycle")


def accesses():
    return [cycle for cycle, operation in enumerate(OPERATIONS) if operation != "idle"]


def reads():
    """(cycle, word) of every read, the word as a list of column bits."""
    word = [stored(0, column) for column in range(COLUMNS)]
    result = []
    for cycle, operation in enumerate(OPERATIONS):
        if operation == "read":
            result.append((cycle, list(word)))
        elif operation == "write":
            word = written_word(word)
    return result


def written_word(word):
    return [1 - bit for bit in word]


def column_block():
    rows = range(ROWS)
    lines = ["* 16 rows with their decoders and select rails, SL of the accessed row brought out",
             ".subckt read_column PA0 PB0 NA0 NB0 WLEN PRE_N SAE WREN",
             f"+ {bus('DW', COLUMNS)} SL0 SL1 SL2 SL3 VDDA VDD VSSH"]
    lines.append("* only row 0 is addressed, so the other predecoded lines rest low and their complements high")
    for group in ("A", "B"):
        for line in range(1, 4):
            lines.append(f"VP{group}{line} P{group}{line} 0 0")
            lines.append(f"VN{group}{line} N{group}{line} VDD 0")
    selects = [gen_netlists.row_select(row, ground="0") for row in rows]
    lines += [switch for _, switch in selects]
    lines += [decoder for decoder, _ in selects]
    for row in rows:
        lines_out = [f"SL{group}" if row == 0 else f"SL{row}_{group}" for group in range(4)]
        pins = ([f"WL{row}", f"SEL{row}", f"MKOK{row}"] + gen_netlists.bus("BL", COLUMNS)
                + gen_netlists.bus("BLB", COLUMNS) + lines_out
                + ["VDDA", "VDD", f"VDDS{row}", f"VSSS{row}", "VSSH", "0", "row"])
        lines.append(gen_netlists.wrap(pins, f"XR{row}"))
    lines.append("* columns")
    for column in range(COLUMNS):
        lines.append(f"XCP{column} BL{column} BLB{column} PRE_N DONE{column} WREN DW{column} VDD 0 colpre")
        lines.append(f"XSA{column} BL{column} BLB{column} SAE Q{column} DONE{column} VDD 0 sa")
        lines.append(f"XQL{column} QL{column} Q{column} VDD 0 sg13g2_inv_1")
    lines.append(".ends read_column")
    return "\n".join(lines)


def pwl(name, node, changes, level=0):
    """Voltage source stepping to each (time in ns, level) of changes from its first level."""
    words = [f"0 {'{vdd}' if level else 0}"]
    for time, new in changes:
        if new != level:
            words += [f"{time:g}n {'{vdd}' if level else 0}", f"{time + EDGE_NS:g}n {'{vdd}' if new else 0}"]
            level = new
    return gen_netlists.wrap(words + [")"], f"V{name} {node} 0 PWL(")


def control_changes():
    """Level changes of the sequencer's lines: registers at the CLK rise (RP, SEL for the access,
    WR for a write), and WLEN, WREN and PRE_ON as they come out of the phase gates."""
    clock, pending, word_line, write, precharge, select, writing = [], [], [], [], [], [], []
    for cycle, operation in enumerate(OPERATIONS):
        rise, fall = rise_ns(cycle), fall_ns(cycle)
        previous = OPERATIONS[cycle - 1] if cycle else "idle"
        clock += [(rise, 1), (fall, 0)]
        pending.append((rise, int(previous == "read")))
        select.append((rise, int(operation != "idle")))
        writing.append((rise, int(operation == "write")))
        # precharge returns at the rise after a write or an idle cycle, and leaves a read's
        # columns to their own DONE
        precharge.append((rise, int(previous != "read")))
        if operation != "idle":
            precharge.append((fall, 0))
            word_line += [(fall, 1), (fall + PERIOD_NS / 2, 0)]
        if operation == "write":
            write += [(fall, 1), (fall + PERIOD_NS / 2, 0)]
    return {"CLK": clock, "RP": pending, "WLEN": word_line, "WREN": write, "PRE_ON": precharge, "SEL": select,
            "WR": writing}


def data_changes(column):
    changes, word = [], [stored(0, bit) for bit in range(COLUMNS)]
    for cycle, operation in enumerate(OPERATIONS):
        if operation == "write":
            word = written_word(word)
            changes.append((rise_ns(cycle) + 0.2, word[column]))
    return changes


COPIES = {"DUT": "XDUT", "REF": "XREF"}


def stimulus():
    changes = control_changes()
    text = ["* sequencer lines as the sequencer forms them from CLK, on the bench supply",
            "* SAE = RP & CLK & WLOFF, and precharge is held off while WLOFF is low",
            pwl("CLK_SRC", "CLK", changes["CLK"]), pwl("RP_SRC", "RP", changes["RP"]),
            pwl("PRE_ON_SRC", "PRE_ON", changes["PRE_ON"], level=1),
            pwl("ACT_SRC", "act_n", inverse(changes["SEL"]), level=1),
            pwl("WR_SRC", "wr_n", inverse(changes["WR"]), level=1),
            pwl("SEL_SRC", "sel_src", changes["SEL"]),
            "XGWLEN wlen_gate CLK act_n VB 0 sg13g2_nor2_1",
            "XGWREN wren_gate CLK wr_n VB 0 sg13g2_nor2_1",
            "XGSAE sae_gate RP CLK WLOFF VB 0 sg13g2_and3_1",
            "XGPRE pre_gate PRE_ON WLOFF VB 0 sg13g2_nand2_1",
            "XREP WLEN_DUT WLOFF VDD 0 replica",
            "* each copy has buffers of its own, so that its lines carry one macro's load",
            "* row 0 is the only row addressed: PA0 and PB0 carry the select through a buf_2 and their",
            "* complements through an inv_2 on the same node, as in the sequencer"]
    for copy in COPIES:
        text += [f"XBWLEN_{copy} WLEN_{copy} wlen_gate VB 0 sg13g2_buf_8",
                 f"XBWREN_{copy} WREN_{copy} wren_gate VB 0 sg13g2_buf_4",
                 f"XBSAE_{copy} SAE_{copy} sae_gate VB 0 sg13g2_buf_8",
                 f"XBPRE_{copy} PRE_N_{copy} pre_gate VB 0 sg13g2_buf_8"]
        for group in ("A", "B"):
            text += [f"XBP{group}0_{copy} P{group}0_{copy} sel_src VB 0 sg13g2_buf_2",
                     f"XBN{group}0_{copy} N{group}0_{copy} sel_src VB 0 sg13g2_inv_2"]
    for column in range(COLUMNS):
        text.append(pwl(f"DW{column}_SRC", f"dw{column}_src", data_changes(column)))
        text.append(f"XBDW{column} DW{column} dw{column}_src VB 0 sg13g2_buf_2")
    return text


def inverse(changes):
    """The same edges at the opposite levels, for a line that is active low."""
    return [(time, 1 - level) for time, level in changes]


def copy_ports(copy):
    address = " ".join(f"{line}0_{copy}" for line in ("PA", "PB", "NA", "NB"))
    return (f"{address} WLEN_{copy} PRE_N_{copy} SAE_{copy} WREN_{copy} " + bus("DW", COLUMNS)).split()


def initial_conditions(instances):
    words = []
    for instance in instances:
        for row in range(ROWS):
            for column in range(COLUMNS):
                high = stored(row, column)
                true, complement = ("{vdd}", "0") if high else ("0", "{vdd}")
                words.append(f"v({instance}.xr{row}.xc{column}_q)={true} v({instance}.xr{row}.xc{column}_qb)={complement}")
        words += gen_netlists.idle_rails(instance, ROWS)
    return ".ic " + "\n+ ".join(words)


def signed_split(copy, column, bit=None):
    """Bitline split that is positive only when the read goes the way of the stored bit."""
    bit = stored(0, column) if bit is None else bit
    true, complement = f"v({copy}.bl{column})", f"v({copy}.blb{column})"
    return f"{true} - {complement}" if bit else f"{complement} - {true}"


def high_bitline(copy, column, bit):
    """The bitline that a read of bit leaves high."""
    return f"v({copy}.bl{column})" if bit else f"v({copy}.blb{column})"


def larger(name, value):
    """Control line keeping the larger of a running figure and a new value."""
    return f"let {name} = ({name} + {value} + abs({name} - ({value}))) / 2"


def smaller(name, value):
    """Control line keeping the smaller of a running figure and a new value."""
    return f"let {name} = ({name} + {value} - abs({name} - ({value}))) / 2"


FIGURES = ["split_ns", "split_ref", "penalty_pct", "sl_rise_mv", "overlap_ps", "vssh_fc", "hd_return_ns",
           "q_correct", "pre_off_to_wl_ns", "wl_to_pre_on_ns", "droop_mv", "sae_split_mv", "wl_at_wloff_mv",
           "idle_wl_mv"]


def access_measures(cycle):
    """Word-line edges of one access and the precharge edges around them."""
    fall, end = fall_ns(cycle), rise_ns(cycle + 1)
    text = [f"meas tran t_wl_{cycle} when v(xdut.wl0)=vhalf rise=1 from={fall:g}n",
            f"meas tran t_wl_ref_{cycle} when v(xref.wl0)=vhalf rise=1 from={fall:g}n",
            f"meas tran t_open_{cycle} when v(xdut.wl0)=vlow rise=1 from={fall:g}n",
            f"meas tran t_closed_{cycle} when v(xdut.wl0)=vlow fall=1 from={fall:g}n"]

    # precharge off in the last column before the word line opens
    text.append("let last_off = 0")
    for column in range(COLUMNS):
        text.append(f"meas tran t_off when v(xdut.xcp{column}.pcb)=vhalf rise=1 from={fall - 2:g}n")
        text.append(larger("last_off", "t_off"))
    text.append(smaller("pre_off_to_wl_ns", f"(t_open_{cycle} - last_off) * 1e9"))

    # precharge back on in the first column after the word line has closed
    text.append("let first_on = 1")
    for column in range(COLUMNS):
        text.append(f"meas tran t_on when v(xdut.xcp{column}.pcb)=vhalf fall=1 from={fall:g}n")
        text.append(smaller("first_on", "t_on"))
    text.append(smaller("wl_to_pre_on_ns", f"(first_on - t_closed_{cycle}) * 1e9"))

    text.append(f"meas tran wl_at_wloff find v(xdut.wl0) when v(wloff)=vhalf rise=1 from={end:g}n")
    text.append(larger("wl_at_wloff_mv", "wl_at_wloff * 1000"))
    return text


def read_measures(cycle, word):
    end = rise_ns(cycle + 1)
    text = [f"meas tran t_sae when v(sae_dut)=vhalf rise=1 from={end:g}n"]

    # split of each column in the sense of its bit, and the high side's droop up to SAE
    for column in range(COLUMNS):
        bit = word[column]
        text.append(f"let split = {signed_split('xdut', column, bit)}")
        text.append(f"meas tran t_split when split=0.1 rise=1 from={fall_ns(cycle):g}n")
        text.append(larger("split_ns", f"(t_split - t_wl_{cycle}) * 1e9"))
        text.append("meas tran split_sae find split at=$&t_sae")
        text.append(smaller("sae_split_mv", "split_sae * 1000"))
        text.append(f"meas tran high_least min {high_bitline('xdut', column, bit)} from=$&t_wl_{cycle} to=$&t_sae")
        text.append(larger("droop_mv", "(vsupply - high_least) * 1000"))
        text.append(f"let split = {signed_split('xref', column, bit)}")
        text.append(f"meas tran t_split when split=0.1 rise=1 from={fall_ns(cycle):g}n")
        text.append(larger("split_ref", f"(t_split - t_wl_ref_{cycle}) * 1e9"))

    # source-line rise above VSS while the word line is up
    # It is taken from VSS, not from the line's level before the word line, so a line that has
    # not yet reached VSS when the row opens counts in full.
    for group in range(4):
        text.append(f"meas tran sl_peak max v(sl{group}) from=$&t_wl_{cycle} to=$&t_closed_{cycle}")
        text.append(larger("sl_rise_mv", "sl_peak * 1000"))

    text.append("let correct = 0")
    for column in range(COLUMNS):
        compare = "gt" if word[column] else "lt"
        text.append(f"meas tran q_strobe find v(xdut.q{column}) at={end + STROBE_NS:g}n")
        text.append(f"let correct = correct + (q_strobe {compare} vhalf)")
    text.append(smaller("q_correct", "correct"))
    return text


def measures():
    text = ["let split_ns = 0", "let split_ref = 0", "let sl_rise_mv = 0", "let q_correct = 1000",
            "let pre_off_to_wl_ns = 1000", "let wl_to_pre_on_ns = 1000", "let droop_mv = 0",
            "let sae_split_mv = 1e6", "let wl_at_wloff_mv = 0", "let idle_wl_mv = 0"]
    for cycle in accesses():
        text += access_measures(cycle)
    for cycle, word in reads():
        text += read_measures(cycle, word)
    text.append("let penalty_pct = (split_ns - split_ref) / split_ref * 100")

    # idle rows' word lines, held low by their own drivers
    for row in range(1, ROWS):
        text.append(f"meas tran wl_idle max v(xdut.wl{row}) from={FIRST_RISE_NS:g}n to={STOP_NS:g}n")
        text.append(larger("idle_wl_mv", "wl_idle * 1000"))

    # MN1 and MN2 overlap and VSSH charge over the whole run, HD's return included
    text.append(f"meas tran t_hd when v(xdut.xr0.hd)=vhigh rise=1 from={DESELECT_NS:g}n")
    text.append(f"let hd_return_ns = (t_hd - {DESELECT_NS:g}e-9) * 1e9")
    text.append("let both_on = (v(xdut.xr0.mk) gt 0.3) * (v(xdut.xr0.hd) gt 0.3)")
    text.append(f"meas tran overlap_s integ both_on from={FIRST_RISE_NS:g}n to={STOP_NS:g}n")
    text.append("let overlap_ps = overlap_s * 1e12")
    text.append(f"meas tran vssh_charge integ i(vvssh) from={FIRST_RISE_NS:g}n to={STOP_NS:g}n")
    text.append("let vssh_fc = abs(vssh_charge) * 1e15")
    for name in FIGURES:
        text.append(f'echo "{name} = $&{name}"')
    return text


def deck():
    check_operations(OPERATIONS)
    text = ["* read: bitline split, source-line rise and penalty, precharge against the word line",
            "* generated by scripts/gen_read_bench.py; do not edit",
            ".include ../ip/row.sp", ".include ../ip/rowdrv.sp", ".include ../ip/slsw.sp", ".include ../ip/replica.sp",
            ".include ../ip/colpre.sp", ".include ../ip/sa.sp", "", column_block(), ""]
    text += ["* supplies", "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdd}", "VVSSH VSSH 0 {vssh}",
             "VVDDR VDDR 0 {vdd}", "VVDDAR VDDAR 0 {vdd}", "VVSSHR VSSHR 0 {vssh}", "VBENCH VB 0 {vdd}", ""]
    text += stimulus() + [""]
    text += ["* source lines: RRDSV, and tied to VSS as the reference",
             gen_netlists.wrap(copy_ports("DUT") + "SL0 SL1 SL2 SL3 VDDA VDD VSSH read_column".split(), "XDUT"),
             gen_netlists.wrap(copy_ports("REF") + "0 0 0 0 VDDAR VDDR VSSHR read_column".split(), "XREF"), ""]
    text += [initial_conditions(["xdut", "xref"]), ""]
    # against reltol 1e-4 the split comes 1.4 % early and the source line's rise 0.5 mV higher at tt
    text += [gen_netlists.MACRO_OPTIONS, ".csparam vhalf={vdd/2}", ".csparam vlow={0.1*vdd}", ".csparam vhigh={0.9*vdd}",
             ".csparam vsupply={vdd}", ".control"]
    saves = ["v(xref.wl0)", "v(sl0)", "v(sl1)", "v(sl2)", "v(sl3)", "v(xdut.xr0.mk)", "v(xdut.xr0.hd)", "i(vvssh)",
             "v(sae_dut)", "v(wloff)"]
    saves += [f"v(xdut.wl{row})" for row in range(ROWS)]
    saves += [f"v(xdut.bl{column}) v(xdut.blb{column}) v(xref.bl{column}) v(xref.blb{column}) v(xdut.q{column})"
              f" v(xdut.xcp{column}.pcb)" for column in range(COLUMNS)]
    text += [f"save {' '.join(saves[index:index + 8])}" for index in range(0, len(saves), 8)]
    text.append(f"tran 10p {STOP_NS:g}n 0 0.5n uic")
    text += measures()
    text += [".endc", ".end", ""]
    return "\n".join(text)
