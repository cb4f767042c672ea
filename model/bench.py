#!/usr/bin/env python3
"""Model bench"""
import concurrent.futures
import datetime
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bitline, failure, leakage  # noqa: E402
from model.devices import fit_channel, fit_tunnelling  # noqa: E402
from model.spice import (cell_devices, net_couplings, parse_columns, parse_values,  # noqa: E402
                         polarity, read_subckt, run_deck)

CLOCK_PERIOD = 10e-9
# The word line opens a gate delay after the CLK fall and stays open until SAE at the next
# rise, because the self-timed pulse is set aside; 0.5 ns is the CLK-fall-to-WL budget.
WORD_LINE_DELAY = 0.5e-9
ROWS = 16
MISMATCH_SAMPLES = 12
# The ramp matches a read's bitline edge at tt, about 1 V/ns.
RAMP_START = 0.5e-9
RAMP_END = 1.7e-9
LOBES_LINE = re.compile(r"^lobes in mV: (\S+) (\S+)\s*$", re.MULTILINE)
FIT_TEMPERATURES = (0.0, 25.0, 85.0)
REPORT_TEMPERATURES = (25.0, 85.0)

# fit points in each device's own polarity: (vgs, vds, vsb) as shares of VDD
POINTS = {
    "full": (0.0, 1.0, 0.0),
    "half": (0.0, 0.5, 0.0),
    "body1": (0.0, 0.75, 0.25),
    "body2": (0.0, 0.5, 0.5),
    "on_full": (1.0, 0.0, 0.0),
    "on_half": (0.5, 0.0, 0.0),
}
# the 'gate' point is (GATE_STEP volts, VDD, 0)
GATE_STEP = 0.1

# the net that each role's drain faces in idle
DRAIN_NET = {"pd_q": "xc0_q", "pd_qb": "xc0_qb", "pu_q": "xc0_q", "pu_qb": "xc0_qb",
             "pg_q": "BL0", "pg_qb": "BLB0", "mn1": "SL0", "mn2": "SL0"}
CHANNEL_ROLES = ("pd_q", "pd_qb", "pu_q", "pu_qb", "pg_q", "pg_qb", "mn1")
# Only the devices that idle with a raised source get a body term. The others keep source and
# body together, and their source current under body bias is swamped by the junction when hot.
BODY_ROLES = ("pd_q", "pd_qb", "pg_q", "pg_qb")
GATE_ROLES = ("pd_q", "pd_qb", "pu_q", "pu_qb", "pg_q", "pg_qb", "mn2")
CELL_NETS = {"xc0_q": "Q", "xc0_qb": "QB", "bl0": "BL", "blb0": "BLB", "wl": "WL",
             "vdda": "VDDA", "sl0": "SL", "vss": "VSS"}


def say(text):
    print(text, flush=True)


def kit_root(header_text):
    """The kit's folder, from the model libraries that the corner's header names."""
    match = re.search(r"^\.lib\s+(\S+?)/libs\.tech/", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("the corner's header names no model library of the kit")
    return pathlib.Path(match.group(1))


# decks

def device_instance(name, role, device, drain, gate, source, bulk):
    """Instance of an extracted device, its own drain and source order kept."""
    nodes = list(device["nodes"])
    if nodes[0].lower() == DRAIN_NET[role].lower():
        nodes[0], nodes[2] = drain, source
    else:
        nodes[0], nodes[2] = source, drain
    return f"{name} {nodes[0]} {gate} {nodes[2]} {bulk} {device['model']} {device['params']}"


def device_deck(header, roles, vdd, temp):
    lines = [f"* model device points at {temp:g} C", f".include {header}"]
    index = {}
    count = 0
    for role, device in roles.items():
        fingers = device if isinstance(device, list) else [device]
        sign = polarity(fingers[0])
        for point, (vgs, vds, vsb) in list(POINTS.items()) + [("gate", (None, 1.0, 0.0))]:
            gate = GATE_STEP if vgs is None else vgs * vdd
            source = vsb * vdd
            voltages = {"d": source + vds * vdd, "g": source + gate, "s": source, "b": 0.0}
            for terminal, voltage in voltages.items():
                lines.append(f"v{terminal}{count} {terminal}{count} 0 {sign * voltage:.6g}")
            for finger, item in enumerate(fingers):
                lines.append(device_instance(f"x{role}_at_{point}_{finger}", role, item,
                                             f"d{count}", f"g{count}", f"s{count}", f"b{count}"))
            index[(role, point)] = (count, sign)
            count += 1
    lines += [".control", f"option temp={temp:g}", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n", index


def device_fits(log, index, vdd, temp):
    """Channel and gate parameters of every role from one device deck's output."""
    names = [f"v{terminal}{count}#branch" for count, _ in index.values() for terminal in "gs"]
    values = parse_values(log, names)
    fits = {}
    for role in sorted({role for role, _ in index}):
        def channel(point):
            count, sign = index[(role, point)]
            return sign * values[f"vs{count}#branch"]

        def gate(point):
            count, _ = index[(role, point)]
            return abs(values[f"vg{count}#branch"])

        fit = {}
        if role in CHANNEL_ROLES:
            body = role in BODY_ROLES
            points = ("full", "half", "gate") + (("body1", "body2") if body else ())
            fit.update(fit_channel({point: channel(point) for point in points}, vdd, temp, body))
        if role in GATE_ROLES:
            fit["i_gate"], fit["power_gate"] = fit_tunnelling(gate("on_full"), gate("on_half"), vdd)
            fit["i_overlap"], fit["power_overlap"] = fit_tunnelling(gate("full"), gate("half"), vdd)
        fits[role] = fit
    return fits


def read_deck(header, roles, vdd, side):
    """Read stack of one side of the cell, its bitline swept from VSS to VDD."""
    other = "qb" if side == "q" else "q"
    nets = {f"xc0_{side}": "node", f"xc0_{other}": "high", "sl0": "0", "vss": "0", "wl": "wl",
            "bl0" if side == "q" else "blb0": "bl"}

    def instance(role):
        device = roles[role]
        try:
            nodes = [nets[node.lower()] for node in device["nodes"]]
        except KeyError as error:
            raise ValueError(f"{role} has a terminal outside the read stack: {error}") from None
        return f"x{role} {' '.join(nodes)} {device['model']} {device['params']}"

    lines = [f"* model read current of side {side}", f".include {header}",
             f"vwl wl 0 {vdd}", f"vhigh high 0 {vdd}", f"vbl bl 0 {vdd}",
             instance(f"pg_{side}"), instance(f"pd_{side}"),
             ".control", f"dc vbl 0 {vdd:.6g} 0.01", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=8", f"wrdata read_current_{side}.dat i(vbl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bitline_deck(header, netlist, vdd, side, neighbour):
    """Column 0 with its 16 idle rows, colpre and sa, one bitline of it ramped to VSS.

    The other bitline of the pair floats from VDD, so it follows through the column's
    coupling as it would in a read, and its strongest neighbour in the next column
    ramps too. Every other bitline is held at VDD."""
    driven, floating = ("BL0", "BLB0") if side == "q" else ("BLB0", "BL0")
    ramp = f"pwl(0 {vdd} {RAMP_START:g} {vdd} {RAMP_END:g} 0)"
    ramped = [driven] + ([neighbour] if neighbour else [])
    held = [f"{kind}{column}" for column in range(16) for kind in ("BL", "BLB")
            if f"{kind}{column}".lower() not in {net.lower() for net in ramped + [floating]}]
    bitlines = " ".join(f"BL{column}" for column in range(16))
    complements = " ".join(f"BLB{column}" for column in range(16))
    lines = [f"* model bitline load of side {side}", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", "vssh vssh 0 {vssh}", f"vramp {driven} 0 {ramp}",
             *[f"vpair {net} 0 {ramp}" for net in ramped[1:]],
             *[f"v{net.lower()} {net} 0 {vdd}" for net in held]]
    for row in range(ROWS):
        lines.append(f"xrow{row} 0 0 mkok{row} {bitlines} {complements} "
                     f"sl{row}_0 sl{row}_1 sl{row}_2 sl{row}_3 vdd vdd vdd 0 vssh 0 row")
    lines += ["xcol BL0 BLB0 vdd 0 0 0 vdd 0 colpre", "xsa BL0 BLB0 0 q done vdd 0 sa",
              f".ic v({floating})={vdd}",
              ".control", f"tran 5p {RAMP_END:g}", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8",
              f"wrdata bitline_{side}.dat v({driven}) v({floating}) i(vramp)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def idle_circuit():
    """The idle bench's one-row circuit and its column, taken from its deck."""
    text = (ROOT / "benches" / "idle.sp").read_text()
    blocks = []
    for name in ("column", "idle_row"):
        match = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\s*$", text,
                          re.MULTILINE | re.DOTALL)
        if not match:
            raise ValueError(f"benches/idle.sp has no {name} subcircuit")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def idle_deck(header, netlist, stdcells):
    """One settled idle row on transistors with the idle bench's circuit, checkerboard data."""
    bitline_sum = " + ".join(f"i(v.xrrdsv.xb{column}.vbl) + i(v.xrrdsv.xb{column}.vblb)"
                             for column in range(16))
    states = " ".join(f"v(xrrdsv.xr.xc{cell}_q)={'0' if cell % 2 == 0 else '{vdd}'} "
                      f"v(xrrdsv.xr.xc{cell}_qb)={'{vdd}' if cell % 2 == 0 else '0'}"
                      for cell in range(16))
    lines = ["* model idle row on transistors", f".include {header}", f".include {netlist}",
             f".include {stdcells}", idle_circuit(),
             "VVDDA VDDA 0 {vdd}", "VVDDR VDDR 0 {vdd}", "VVDDD VDDD 0 {vdd}", "VVDDW VDDW 0 {vdd}",
             "VVDDC VDDC 0 {vdd}", "VVSSH VSSH 0 {vssh}", "VBENCH VB 0 {vdd}",
             "XRRDSV 0 0 VB VB 0 SLA0 SLA1 SLA2 SLA3 VDDA VDDR VDDD VDDW VDDC VSSH idle_row",
             f".ic {states}", ".options abstol=1e-15",
             ".control", "tran 1n 1.2u",
             f"let bitlines = {bitline_sum}",
             "meas tran cells avg i(vvdda) from=1u to=1.2u",
             "meas tran slctl avg i(vvddr) from=1u to=1.2u",
             "meas tran bitline avg bitlines from=1u to=1.2u",
             "let row_pa = (bitline - cells) * 1e12",
             "let slctl_pa = -slctl * 1e12",
             'echo "row_pa = $&row_pa"', 'echo "slctl_pa = $&slctl_pa"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bitcell_subckt(roles):
    """The extracted row's cell 0 as a bitcell subcircuit, wire capacitance left out."""
    lines = [".subckt bitcell BL BLB WL VDDA SL VSS"]
    for role in ("pu_q", "pu_qb", "pd_q", "pd_qb", "pg_q", "pg_qb"):
        device = roles[role]
        try:
            nodes = [CELL_NETS[node.lower()] for node in device["nodes"]]
        except KeyError as error:
            raise ValueError(f"{role} of cell 0 has a terminal outside the cell: {error}") from None
        lines.append(f"x{role} {' '.join(nodes)} {device['model']} {device['params']}")
    return "\n".join(lines + [".ends bitcell"])


def mismatch_header(header_text, seed):
    """The corner's header on the kit's mismatch sections, with its own seed."""
    text, sections = re.subn(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+?)(\s*)$", r"\1_mismatch\2",
                             header_text, flags=re.MULTILINE | re.IGNORECASE)
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if sections == 0 or seeds != 1:
        raise ValueError("the corner's header has no model sections or no single seed to set")
    return text


def bench_deck(name, header_path, extra):
    """A project deck with the header after its title and its own includes replaced by `extra`."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    return "\n".join([text[0], f".include {header_path}"] + extra + body) + "\n"


# runs

def parse_lobes(log):
    """Both lobes of one hold SNM run, in mV, checked against its snm_mv."""
    snm = parse_values(log, ["snm_mv"])["snm_mv"]
    found = LOBES_LINE.findall(log)
    if len(found) != 1:
        raise ValueError(f"hold SNM run gives {len(found)} lobe lines instead of one")
    try:
        lobes = [float(value) for value in found[0]]
    except ValueError:
        raise ValueError(f"garbled lobe line: {found[0]}") from None
    if not all(math.isfinite(value) for value in lobes) or abs(min(lobes) - snm) > 1e-3:
        raise ValueError(f"lobes {lobes} do not match snm_mv {snm}")
    return {"upper": lobes[0], "lower": lobes[1]}


def run_mismatch(directory, header_text, roles, netlist, stdcells, pool):
    """Hold SNM lobes and offset of a short mismatch set, one ngspice run a sample and bench."""
    cell = bitcell_subckt(roles)
    jobs = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        header = directory / f"mismatch_{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        snm = bench_deck("hold_snm", header, [cell])
        offset = bench_deck("sa_offset", header, [f".include {netlist}", f".include {stdcells}"])
        jobs.append(("snm", pool.submit(run_deck, directory, f"snm_{seed}", snm)))
        jobs.append(("offset", pool.submit(run_deck, directory, f"offset_{seed}", offset)))
    results = {"upper": [], "lower": [], "offset_mv": []}
    for kind, job in jobs:
        if kind == "snm":
            for lobe, value in parse_lobes(job.result()).items():
                results[lobe].append(value)
        else:
            results["offset_mv"].append(parse_values(job.result(), ["offset_mv"])["offset_mv"])
    return results


def read_currents(directory, side):
    """(bitline voltage, read current) of one side from its wrdata file."""
    path = directory / f"read_current_{side}.dat"
    if not path.exists():
        raise ValueError(f"{path.name} was not written")
    voltage, columns = parse_columns(path.read_text(), ["i(vbl)"])
    return voltage, -columns["i(vbl)"]


def read_load(directory, side):
    """The column's load on one side from its bitline ramp."""
    path = directory / f"bitline_{side}.dat"
    if not path.exists():
        raise ValueError(f"{path.name} was not written")
    names = [f"v({net})" for net in (("bl0", "blb0") if side == "q" else ("blb0", "bl0"))]
    time, columns = parse_columns(path.read_text(), names + ["i(vramp)"])
    return bitline.column_load(time, columns[names[0]], columns[names[1]], columns["i(vramp)"],
                               RAMP_START)


def git_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def main():
    started = time.monotonic()
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vssh = float(os.environ["SIGNOFF_VSSH"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    header_text = header.read_text()
    stdcells = (kit_root(header_text) / "libs.ref" / "sg13g2_stdcell" / "spice"
                / "sg13g2_stdcell.spice")
    temps = sorted(set(FIT_TEMPERATURES) | {temp})
    say(f"model bench at {corner}: {vdd} V, {temp:g} C, VSSH {vssh} V; "
        f"devices fitted at {', '.join(f'{value:g}' for value in temps)} C")

    # find the cell's devices and the bitlines' neighbours in the row
    netlist_text = netlist.read_text()
    roles = cell_devices(read_subckt(netlist_text, "row"))
    neighbours = {side: bitline.strongest_neighbour(net_couplings(netlist_text, "row", floating),
                                                     driven)
                  for side, driven, floating in (("q", "BL0", "BLB0"), ("qb", "BLB0", "BL0"))}
    say("bitline neighbours that ramp with the driven line: "
        + ", ".join(f"side {side} {net or 'none'}" for side, net in neighbours.items()))
    say("cell devices: " + ", ".join(f"{role} {device['model']} {device['params'].split(' pre')[0]}"
                                     for role, device in roles.items() if role != "mn1"))

    # run the blocks, two at a time
    sides = ("q", "qb")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        idle_job = pool.submit(run_deck, directory, "idle_row",
                               idle_deck(header, netlist, stdcells))
        device_jobs = {}
        for point_temp in temps:
            text, index = device_deck(header, roles, vdd, point_temp)
            device_jobs[point_temp] = (pool.submit(run_deck, directory,
                                                   f"devices_{point_temp:g}", text), index)
        column_jobs = []
        for side in sides:
            column_jobs.append(pool.submit(run_deck, directory, f"read_current_{side}",
                                           read_deck(header, roles, vdd, side)))
            column_jobs.append(pool.submit(run_deck, directory, f"bitline_{side}",
                                           bitline_deck(header, netlist, vdd, side,
                                                        neighbours[side])))
        mismatch = run_mismatch(directory, header_text, roles, netlist, stdcells, pool)

        fits = {point_temp: device_fits(job.result(), index, vdd, point_temp)
                for point_temp, (job, index) in device_jobs.items()}
        say(f"device points fitted at {len(fits)} temperatures")
        for job in column_jobs:
            job.result()
        transistors = parse_values(idle_job.result(), ["row_pa", "slctl_pa"])
        say("idle row on transistors done")

    # compare leakage with the transistors
    devices = {role: leakage.Device({point_temp: fits[point_temp][role] for point_temp in temps},
                                    vdd)
               for role in fits[temp]}
    terms = leakage.row_terms(devices, vdd, vssh, temp)
    model_pa = sum(terms.values()) * 1e12
    error = leakage.error_pct(model_pa, transistors["row_pa"])
    mn2 = 4 * devices["mn2"].gate(vdd - vssh, temp) * 1e12
    mn1 = 4 * devices["mn1"].channel(0.0, vssh, 0.0, temp) * 1e12

    # develop both bitlines until SAE
    develop = CLOCK_PERIOD / 2 - WORD_LINE_DELAY
    reads = {}
    for side in sides:
        voltage_axis, current_axis = read_currents(directory, side)
        load = read_load(directory, side)
        driven, floating = bitline.develop(current_axis, voltage_axis, load, vdd, develop)
        reads[side] = {"current": current_axis[-1], "charge": load[2][-1],
                       "driven": driven, "floating": floating}
    side = bitline.worst_side({name: read["floating"] - read["driven"]
                               for name, read in reads.items()})
    read = reads[side]
    split_mv = (read["floating"] - read["driven"]) * 1000

    # failure rates
    offset_mean, offset_sigma = failure.sample_statistics(mismatch["offset_mv"])
    lobes = {lobe: failure.sample_statistics(mismatch[lobe]) for lobe in ("upper", "lower")}
    snm_mean, snm_sigma = failure.sample_statistics(
        [min(pair) for pair in zip(mismatch["upper"], mismatch["lower"])])
    read_log = failure.log10_read_fail_bit(split_mv, offset_mean, offset_sigma)
    retention_log = failure.log10_retention_fail_bit(lobes)
    retention_margin = min(mean / sigma for mean, sigma in lobes.values())

    figures = {
        "model_row_pa": model_pa,
        "transistor_row_pa": transistors["row_pa"],
        "leak_error_pct": abs(error),
        "leak_error_signed_pct": error,
        **{f"{key}_pa": value * 1e12 for key, value in terms.items()},
        "mn2_gate_pa": mn2,
        "mn1_off_pa": mn1,
        "transistor_slctl_pa": transistors["slctl_pa"],
        "cell_ratio": leakage.leakage_ratio(devices, vdd, vssh, temp),
    }
    for report_temp in REPORT_TEMPERATURES:
        label = f"{report_temp:g}c"
        figures[f"row_0v_{label}_pa"] = leakage.row_current(devices, vdd, 0.0, report_temp) * 1e12
        figures[f"row_vssh_{label}_pa"] = leakage.row_current(devices, vdd, vssh,
                                                              report_temp) * 1e12
        figures[f"cell_ratio_{label}"] = leakage.leakage_ratio(devices, vdd, vssh, report_temp)
    figures.update({
        "read_current_ua": read["current"] * 1e6,
        "bitline_ff": read["charge"] / vdd * 1e15,
        "develop_ns": develop * 1e9,
        "complement_mv": read["floating"] * 1000,
        "split_mv": split_mv,
        "offset_mean_mv": offset_mean,
        "offset_sigma_mv": offset_sigma,
        "snm_mean_mv": snm_mean,
        "snm_sigma_mv": snm_sigma,
        "lobe_upper_mean_mv": lobes["upper"][0],
        "lobe_upper_sigma_mv": lobes["upper"][1],
        "lobe_lower_mean_mv": lobes["lower"][0],
        "lobe_lower_sigma_mv": lobes["lower"][1],
        "read_margin_sigma": (split_mv - abs(offset_mean)) / offset_sigma,
        "retention_margin_sigma": retention_margin,
        "read_fail_bit_log10": read_log,
        "read_fail_macro_log10": failure.log10_macro_fail(read_log, failure.COLUMNS),
        "retention_fail_bit_log10": retention_log,
        "retention_fail_macro_log10": failure.log10_macro_fail(retention_log, failure.BITS),
    })

    # keep the parameters for the plots
    record = {"corner": corner, "vdd": vdd, "vssh": vssh, "temp": temp, "temps": temps,
              "commit": git_commit(), "date": datetime.date.today().isoformat(),
              "worst_side": side, "figures": figures,
              "fits": {f"{key:g}": value for key, value in fits.items()}}
    (directory / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    say(f"model bench took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
