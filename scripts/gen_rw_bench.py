#!/usr/bin/env python3
"""Read-write benches of the whole macro"""
import argparse
import pathlib

import gen_read_bench
from gen_netlists import MACRO_OPTIONS, SUPPLY_GROUPS, idle_rails

PERIOD_NS = 10.0
EDGE_NS = 0.1
SETUP_NS = 3.0
STROBE_NS = 4.5
# Q is valid t_CQ after the rise that ends a read and holds until the next read's t_CQ, so the
# read-back benches take it just before the following rise, which holds at every corner
LATE_STROBE_NS = PERIOD_NS - 0.5
RESET_CYCLES = 2
WORD_BITS = 16
ADDRESS_BITS = 4
STEP_PS = 50
MAX_STEP_NS = 2
# With VSSH wired, power at tt stopped at 256.6 ns with 'timestep too small' at a 2 ns and a
# 1.5 ns maximum step and ran through at 1 ns (note "Timestep too small after a failed Newton attempt")
POWER_MAX_STEP_NS = 1
# The read-back benches start from the stored states (uic), not from an operating point held at
# them: ngspice clears each initial condition's row against every node at every Newton load, so
# that operating point took 203 s of the 282 s of a 40 ns whole-macro run alone (note "Run time
# of the whole-macro benches"); the two reset cycles let every other node settle first. power
# keeps the operating point: started so, it stopped at 176.6 ns with 'timestep too small'.
START_FROM_STATES = "uic"

# every address bit changes between the two words of each pair (0111 to 1000, 0011 to 1100)
COMPLEMENT_ORDER = [0, 15, 7, 8, 3, 12, 1, 14, 2, 13, 4, 11, 5, 10, 6, 9]


class Write:
    def __init__(self, address, data):
        self.address, self.data = address, data


class Read:
    def __init__(self, address, group="main"):
        self.address, self.group = address, group


class Idle:
    pass


def rise_ns(cycle):
    """CLK rise that registers cycle number `cycle` (cycles count from 0 after reset)."""
    return (RESET_CYCLES + cycle) * PERIOD_NS + PERIOD_NS / 2


def check_operation(operation):
    if isinstance(operation, Idle):
        return
    if not isinstance(operation, (Write, Read)):
        raise TypeError(f"unknown operation {operation!r}")
    if not 0 <= operation.address < 2 ** ADDRESS_BITS:
        raise ValueError(f"address {operation.address} out of range")
    if isinstance(operation, Write) and not 0 <= operation.data < 2 ** WORD_BITS:
        raise ValueError(f"data {operation.data:#x} out of range")


def strobes(operations, strobe_ns=STROBE_NS):
    """Expected words of every read: (strobe time in ns, expected word, group).

    A read registered at one CLK rise has Q valid after the next rise, which ends it."""
    memory = {}
    result = []
    for cycle, operation in enumerate(operations):
        check_operation(operation)
        if isinstance(operation, Write):
            memory[operation.address] = operation.data
        elif isinstance(operation, Read):
            if operation.address not in memory:
                raise ValueError(f"read of address {operation.address} before any write")
            result.append((rise_ns(cycle + 1) + strobe_ns, memory[operation.address], operation.group))
    return result


def input_levels(operations):
    """Level of each macro input for each cycle, as 0 or 1."""
    names = ["CE", "WE"] + [f"A{bit}" for bit in range(ADDRESS_BITS)] + [f"D{bit}" for bit in range(WORD_BITS)]
    levels = {name: [] for name in names}
    for operation in operations:
        check_operation(operation)
        active = not isinstance(operation, Idle)
        write = isinstance(operation, Write)
        address = operation.address if active else 0
        data = operation.data if write else None
        levels["CE"].append(int(active))
        levels["WE"].append(int(write))
        for bit in range(ADDRESS_BITS):
            levels[f"A{bit}"].append((address >> bit) & 1)
        for bit in range(WORD_BITS):
            # data inputs hold their last value outside writes
            previous = levels[f"D{bit}"][-1] if levels[f"D{bit}"] else 0
            levels[f"D{bit}"].append((data >> bit) & 1 if write else previous)
    return levels


def pwl(levels, first_change_ns):
    """PWL points (time ns, level 0/1) that move to levels[k] at first_change_ns + k * PERIOD_NS."""
    points = [(0.0, levels[0])]
    current = levels[0]
    for index, level in enumerate(levels):
        if level != current:
            start = first_change_ns + index * PERIOD_NS
            points += [(start, current), (start + EDGE_NS, level)]
            current = level
    return points


def clock_points(cycles):
    points = [(0.0, 0)]
    for cycle in range(-RESET_CYCLES, cycles + 2):
        rise = rise_ns(cycle)
        if rise <= 0:
            continue
        points += [(rise, 0), (rise + EDGE_NS, 1), (rise + PERIOD_NS / 2, 1), (rise + PERIOD_NS / 2 + EDGE_NS, 0)]
    return points


def pwl_source(name, node, points, shift=None):
    if shift:
        points = [(shift(time), level) for time, level in points]
    words = [f"{time:.10g}n {{vdd}}" if level else f"{time:.10g}n 0" for time, level in points]
    lines = [f"V{name} {node} 0 PWL("]
    for word in words:
        if len(lines[-1]) + len(word) > 95:
            lines.append("+")
        lines[-1] += " " + word
    lines[-1] += " )"
    return "\n".join(lines)


def stimulus(operations, shift=None):
    cycles = len(operations)
    text = ["* stimulus through kit buffers on the bench supply"]
    text.append(pwl_source("CLK_SRC", "clk_src", clock_points(cycles), shift))
    text.append("XBCLK CLK clk_src VB 0 sg13g2_buf_8")
    reset = [(0.0, 0), (rise_ns(0) - PERIOD_NS - SETUP_NS, 0), (rise_ns(0) - PERIOD_NS - SETUP_NS + EDGE_NS, 1)]
    text.append(pwl_source("RST_SRC", "rst_src", reset))
    text.append("XBRST RST_N rst_src VB 0 sg13g2_buf_2")
    for name, levels in input_levels(operations).items():
        text.append(pwl_source(f"{name}_SRC", f"{name.lower()}_src", pwl(levels, rise_ns(0) - SETUP_NS), shift))
        text.append(f"XB{name} {name} {name.lower()}_src VB 0 sg13g2_buf_2")
    return "\n".join(text)


def checks(reads, figure="correct_bits", groups=("main",)):
    """Control lines that count strobed Q bits equal to the expected words."""
    lines = [f"let {figure} = 0"]
    for time_ns, word, group in reads:
        if group not in groups:
            continue
        index = round(time_ns * 1000 / STEP_PS)
        for bit in range(WORD_BITS):
            compare = "gt" if (word >> bit) & 1 else "lt"
            lines.append(f"let {figure} = {figure} + (v(q{bit})[{index}] {compare} vhalf)")
    return lines


def count_loop(reads, figure="correct_bits", total="read_bits"):
    """Control lines that count Q bits equal to the expected words, from (strobe ns, word) pairs."""
    text = ["* count Q bits equal to the expected words",
            "compose words values " + " ".join(str(word) for _, word, *_ in reads),
            "compose times values " + " ".join(f"{time:.10g}n" for time, *_ in reads)]
    text += [f"let {figure} = 0", "let k = 0", "while k < length(words)", "let strobe = times[k]",
             "foreach bit " + " ".join(str(bit) for bit in range(WORD_BITS)),
             "meas tran level find v(q$bit) at=$&strobe",
             "let want = floor(words[k] / 2^$bit) % 2",
             f"let {figure} = {figure} + ((level gt vhalf) eq want)",
             "end", "let k = k + 1", "end",
             f'echo "{figure} = $&{figure}"',
             f'echo "{total} = {len(reads) * WORD_BITS}"']
    return text


def stop_ns(operations):
    return rise_ns(len(operations)) + PERIOD_NS


def power_up_states(from_states=True):
    """Cells and sense-amplifier latches start in a stored state, as on silicon; without it the
    operating point leaves them balanced, drawing current until they are written or read. A run
    from the stored states also starts the select rails at their idle level."""
    words = []
    for row in range(2 ** ADDRESS_BITS):
        for column in range(WORD_BITS):
            true, complement = ("{vdd}", "0") if (row + column) % 2 else ("0", "{vdd}")
            words.append(f"v(xdut.xarr.xr{row}.xc{column}_q)={true} v(xdut.xarr.xr{row}.xc{column}_qb)={complement}")
    for column in range(WORD_BITS):
        words.append(f"v(xdut.xsa{column}.ql)=0 v(xdut.xsa{column}.qlb)={{vdd}}")
    if from_states:
        words += idle_rails("xdut", 2 ** ADDRESS_BITS)
    return ".ic " + "\n+ ".join(words)


def harness(operations, supply_ports, cell, shift=None, from_states=True):
    """Macro instance, its output loads, its stimulus and its power-up states."""
    text = ["* macro", "XDUT CLK RST_N CE WE A0 A1 A2 A3"
            + "".join(f" D{bit}" for bit in range(WORD_BITS)) + "\n+" + "".join(f" Q{bit}" for bit in range(WORD_BITS))
            + supply_ports + f" VDDA 0 VSSH {cell}", ""]
    text += ["* output loads"] + [f"XQL{bit} QL{bit} Q{bit} VB 0 sg13g2_inv_1" for bit in range(WORD_BITS)] + [""]
    text.append(stimulus(operations, shift))
    text += ["", power_up_states(from_states), "", MACRO_OPTIONS]
    return text


def deck(title, operations, figure="correct_bits", total="read_bits"):
    reads = strobes(operations, LATE_STROBE_NS)
    text = [f"* {title}", "* generated by scripts/gen_rw_bench.py; do not edit", ".include ../ip/pawretain_sram.sp", ""]
    text += ["* supplies", "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdd}", "VVSSH VSSH 0 {vssh}", "VBENCH VB 0 {vdd}", ""]
    text += harness(operations, " VDD", "pawretain_sram")
    text += [".csparam vhalf={vdd/2}", ".control"]
    text.append("save " + " ".join(f"v(q{bit})" for bit in range(WORD_BITS)))
    text.append(f"tran {STEP_PS}p {stop_ns(operations):g}n 0 {MAX_STEP_NS}n {START_FROM_STATES}")
    text += count_loop(reads, figure, total)
    text += [".endc", ".end", ""]
    return "\n".join(text)


def checkerboard_operations():
    operations = []
    for pattern in (0x5555, 0xAAAA):
        for address in COMPLEMENT_ORDER:
            # alternate rows start with the other phase, so the array holds a checkerboard
            operations.append(Write(address, pattern if address % 2 == 0 else pattern ^ 0xFFFF))
        operations += [Read(address) for address in COMPLEMENT_ORDER]
    return operations


def unique_word(address):
    return ((address * 0x1111) ^ (0x8421 << (address % 4)) ^ 0x0F0F * (address % 2)) & 0xFFFF


def unique_operations():
    operations = []
    for invert in (0, 0xFFFF):
        for address in COMPLEMENT_ORDER:
            operations.append(Write(address, unique_word(address) ^ invert))
        operations += [Read(address) for address in COMPLEMENT_ORDER]
    return operations


def case_operations():
    # the rows that the cases read before writing hold their unique word's inverse, as after rw_unique
    operations = [Write(address, unique_word(address) ^ 0xFFFF) for address in (5, 7, 8)]

    # same-row repeats, write then read of one word
    operations += [Read(5, "case"), Read(5, "case"), Write(5, 0x1234), Read(5, "case"),
                   Write(5, 0xEDCB), Write(5, 0x0FF0), Read(5, "case")]

    # write data must not reach a row whose write is still open
    operations += [Write(0, 0x5555), Write(15, 0xAAAA), Read(0, "case"), Read(15, "case")]

    # read, idle, read; read, write, read
    operations += [Read(7, "case"), Idle(), Read(7, "case"), Idle(), Idle(), Read(8, "case"),
                   Write(9, 0xC3C3), Read(7, "case"), Read(9, "case")]

    # rows one address bit apart take opposite words, so a row left selected corrupts a read
    operations += [Write(2, 0x6C93), Write(10, 0x936C), Write(8, 0x6C93), Write(12, 0x936C), Write(13, 0x6C93),
                   Read(12, "case"), Read(8, "case"), Read(10, "case"), Read(2, "case")]
    return operations


def power_operations():
    """Rows 0, 2, .. 14 written first; then alternating writes of new data to odd rows and reads of even rows."""
    setup = [Write(address, unique_word(address)) for address in range(0, 16, 2)]
    window = []
    for step, (odd, even) in enumerate(zip(range(1, 16, 2), range(0, 16, 2))):
        window += [Write(odd, unique_word(odd) ^ (0xFFFF if step % 2 else 0x5A5A)), Read(even)]
    return setup, window


def energy_operations(kind):
    """Rows 0, 2, .. 14 written first; then 16 reads of them in turn, or 16 writes of new words to every row."""
    setup = [Write(address, unique_word(address)) for address in range(0, 16, 2)]
    if kind == "read":
        return setup, [Read(address) for address in list(range(0, 16, 2)) * 2], []
    # read back four of the written rows after the window
    return setup, [Write(address, unique_word(address) ^ 0xA5A5) for address in range(16)], [
        Read(address) for address in (1, 6, 11, 12)]


def power_deck(operation_lists=None, title="power: alternating reads and writes at 100 MHz"):
    setup, window, after = operation_lists or (*power_operations(), [])
    operations = setup + window + [Idle()] + after
    reads = strobes(operations)
    start = rise_ns(len(setup))
    stop = rise_ns(len(setup) + len(window))
    groups = SUPPLY_GROUPS
    text = [f"* {title}",
            "* generated by scripts/gen_rw_bench.py; do not edit",
            ".include power_macro.sp", ""]
    text += ["* supplies, one a block group"] + [f"VVDD_{group} VDD_{group} 0 {{vdd}}" for group in groups]
    text += ["VVDDA VDDA 0 {vdd}", "VVSSH VSSH 0 {vssh}", "VBENCH VB 0 {vdd}", ""]
    text += harness(operations, "\n+" + "".join(f" VDD_{group}" for group in groups), "pawretain_sram_split",
                    from_states=False)
    text += [".csparam vhalf={vdd/2}", ".csparam vsupply={vdd}", ".csparam vsource={vssh}", ".control"]
    supplies = [f"VVDD_{group}" for group in groups] + ["VVDDA", "VVSSH"]
    text.append("save " + " ".join(f"v(q{bit})" for bit in range(WORD_BITS)) + " "
                + " ".join(f"i({source.lower()})" for source in supplies))
    text.append(f"tran {STEP_PS}p {stop_ns(operations):g}n 0 {POWER_MAX_STEP_NS}n")
    names = [group.lower() for group in groups] + ["cells", "vssh"]
    for name, source in zip(names, supplies):
        text.append(f"meas tran i_{name} avg i({source.lower()}) from={start:g}n to={stop:g}n")
    for name in names[:-1]:
        # a supply source's current is negative while it delivers power
        text.append(f"let {name}_uw = -i_{name} * vsupply * 1e6")
    text.append("let vssh_uw = abs(i_vssh * vsource) * 1e6")
    text.append("let total_uw = " + " + ".join(f"{name}_uw" for name in names))
    for name in names + ["total"]:
        text.append(f'echo "{name}_uw = $&{name}_uw"')
    text.append("linearize " + " ".join(f"v(q{bit})" for bit in range(WORD_BITS)))
    text += checks(reads)
    text.append('echo "correct_bits = $&correct_bits"')
    text.append(f'echo "read_bits = {len(reads) * WORD_BITS}"')
    text += [".endc", ".end", ""]
    return "\n".join(text)


def demo_deck():
    """A few writes and reads that print each word, for a first look at the macro."""
    operations = [Write(3, 0xA5C3), Write(12, 0x3C5A), Write(13, 0xFFFF ^ 0xA5C3), Read(3), Read(12), Read(13),
                  Write(3, 0x0F0F), Read(3), Idle()]
    writes = [(operation.address, operation.data) for operation in operations if isinstance(operation, Write)]
    reads = strobes(operations)
    addresses = [operation.address for operation in operations if isinstance(operation, Read)]
    text = ["* demo: a few writes and reads of the whole macro", "* generated by scripts/gen_rw_bench.py; do not edit",
            ".include ../ip/pawretain_sram.sp", ""]
    text += ["* supplies", "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdd}", "VVSSH VSSH 0 {vssh}", "VBENCH VB 0 {vdd}", ""]
    text += harness(operations, " VDD", "pawretain_sram", from_states=False)
    text += [".csparam vhalf={vdd/2}", ".control"]
    text.append("save v(clk) " + " ".join(f"v(q{bit})" for bit in range(WORD_BITS)))
    text.append(f"tran {STEP_PS}p {stop_ns(operations):g}n 0 {MAX_STEP_NS}n")
    text += [f'echo "wrote {data} to address {address}"' for address, data in writes]
    text += ["", "* read each word back from Q and compare",
             "compose words values " + " ".join(str(word) for _, word, _ in reads),
             "compose addresses values " + " ".join(str(address) for address in addresses),
             "compose times values " + " ".join(f"{time:g}n" for time, _, _ in reads),
             "let correct_words = 0", "let k = 0", "while k < length(words)", "let strobe = times[k]", "let word = 0",
             "foreach bit " + " ".join(str(bit) for bit in range(WORD_BITS)),
             "meas tran level find v(q$bit) at=$&strobe", "let word = word + (level gt vhalf) * 2^$bit", "end",
             "let address = addresses[k]", "let want = words[k]",
             'echo "read $&word from address $&address, expected $&want"',
             "let correct_words = correct_words + (word eq words[k])", "let k = k + 1", "end",
             'echo "correct_words = $&correct_words"', f'echo "read_words = {len(reads)}"',
             f"if correct_words eq {len(reads)}", 'echo "every word read back as written"', "else",
             'echo "a word was read back wrong"', "end"]
    text += clock_to_q(reads)
    text += [".endc", ".end", ""]
    return "\n".join(text)


def clock_to_q(reads):
    """CLK rise to the last Q bit that changes, for every read after the first."""
    text = ["", "* clock-to-Q: CLK rise at half supply to the last changing Q bit at half supply", "let t_cq = 0"]
    for (_, before, _), (strobe, word, _) in zip(reads, reads[1:]):
        rise = strobe - STROBE_NS
        changed = [bit for bit in range(WORD_BITS) if (before ^ word) >> bit & 1]
        if not changed:
            continue
        text += [f"meas tran clk_edge when v(clk)=$&vhalf rise=1 td={rise - 1:g}n",
                 "foreach bit " + " ".join(str(bit) for bit in changed),
                 # a Q bit that never crosses keeps this one-second edge and spoils the figure
                 "let q_edge = 1",
                 f"meas tran q_edge when v(q$bit)=$&vhalf cross=1 td={rise - 1:g}n",
                 "let delay = q_edge - clk_edge", "let t_cq = t_cq + (delay gt t_cq) * (delay - t_cq)", "end"]
    text += ["let t_cq_ns = t_cq * 1e9", 'echo "t_cq_ns = $&t_cq_ns"']
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=pathlib.Path(__file__).resolve().parent.parent, type=pathlib.Path)
    args = parser.parse_args()
    benches = args.root / "benches"
    outputs = {
        "rw_checker.sp": deck("rw_checker: checkerboard and inverse, every address bit changing", checkerboard_operations()),
        "rw_unique.sp": deck("rw_unique: a unique word an address and its inverse", unique_operations()),
        "rw_cases.sp": deck("rw_cases: same-row repeats, write then read, idle gaps, write ordering, neighbour rows",
                            case_operations(), "case_bits", "case_total"),
        "power.sp": power_deck(),
        "read.sp": gen_read_bench.deck(),
        "demo.sp": demo_deck(),
        "energy_read.sp": power_deck(energy_operations("read"), "energy_read: reads of a new row every cycle"),
        "energy_write.sp": power_deck(energy_operations("write"), "energy_write: writes of a new word to a new row every cycle"),
    }
    for name, text in outputs.items():
        (benches / name).write_text(text)
        print(f"wrote benches/{name}")


if __name__ == "__main__":
    main()
