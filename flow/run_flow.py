#!/usr/bin/env python3
"""atrpga_ctrl through the stock OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from atrpga.ctrl_spice import SUPPLY_PINS, read_cells, spice_name  # noqa: E402

DESIGN = "atrpga_ctrl"
KIT_PREFIX = "sky130_fd_sc_hd__"
LOCAL_PREFIX = "atrpga_ctrl_"
PHYSICAL = ("fill_", "tapvpwrvgnd_", "decap_", "tap_")
TIE_CELL = KIT_PREFIX + "conb_1"
TIE_RAILS = {"LO": "vss", "HI": "vdd"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd", "1'h0": "vss", "1'h1": "vdd"}
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CUTS = ("sel_gate", "sel_b_gate")
OUTPUTS = 14
FLOW_TIMEOUT = 1200
STA_TIMEOUT = 300


class FlowError(Exception):
    pass


# Reports of the flow

def last_figure(text, pattern, what):
    """The last integer that pattern captures in text; an error when there is none."""
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the report")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Detailed-route DRC count, and antenna violations of the last check_antennas."""
    drc = last_figure(route_log, r"Number of violations = (\d+)\.", "detailed-route violation count")
    listed = sum(1 for line in drc_report.splitlines() if "violation type:" in line)
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations, the route log says {drc}")
    antenna = last_figure(route_log, r"Found (\d+) net violations", "antenna net count")
    last_figure(route_log, r"Found (\d+) pin violations", "antenna pin count")
    return drc, antenna


def sta_slacks(text, outputs=OUTPUTS):
    """Worst max (setup) and min (hold) slack in ns from the sta: lines of one STA run."""
    worst = {"max": None, "min": None}
    ports = set()
    loop_edges = None
    cut_pins = None
    for line in text.splitlines():
        if not line.startswith("sta:"):
            continue
        fields = line.split()
        if fields[1] == "cut" and len(fields) == 5 and fields[3] == "pins":
            cut_pins = int(fields[4])
        elif fields[1] == "loop_edges" and len(fields) == 3:
            loop_edges = int(fields[2])
        elif fields[1] == "port" and len(fields) == 5 and fields[4] == "untimed":
            raise FlowError(f"output {fields[2]} has no {fields[3]} path")
        elif fields[1] == "port" and len(fields) == 8 and fields[4] == "slack" and fields[6] == "from":
            check = fields[3]
            if check not in worst:
                raise FlowError(f"unknown check in: {line}")
            slack = float(fields[5])
            ports.add((fields[2], check))
            if worst[check] is None or slack < worst[check]:
                worst[check] = slack
        else:
            raise FlowError(f"unparsed STA line: {line}")
    if cut_pins is None or cut_pins == 0:
        raise FlowError("the STA run opened no loop")
    if loop_edges is None:
        raise FlowError("the STA run gave no loop count")
    if loop_edges:
        raise FlowError(f"STA still cut {loop_edges} loop arcs itself")
    if len(ports) != 2 * outputs:
        raise FlowError(f"{len(ports)} of {2 * outputs} output checks timed")
    return worst["max"], worst["min"]


# Netlists

class Nets:
    """Union of net names joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


IDENTIFIER = r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\d+\])?|\d+'[bhd][0-9a-fA-F]+"


def verilog_name(token):
    token = token.strip()
    if token.startswith("\\"):
        return token[1:]
    return re.sub(r"\s+", "", token)


def read_verilog(text, top=DESIGN):
    """Instances (name: (kind, {pin: net})) and port names of the module top."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    match = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise FlowError(f"module {top} not in the netlist")
    instances, ports, nets = {}, [], Nets()
    for statement in match.group(1).split(";")[1:]:
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            declared = re.match(r"\w+\s*(\[(\d+):(\d+)\])?\s*(.*)$", statement, re.S)
            names = [verilog_name(name) for name in declared.group(4).split(",")]
            if declared.group(1):
                high, low = int(declared.group(2)), int(declared.group(3))
                step = 1 if high >= low else -1
                names = [f"{name}[{bit}]" for name in names for bit in range(low, high + step, step)]
            ports += names
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            sides = statement[len("assign"):].split("=")
            if len(sides) != 2:
                raise FlowError(f"unparsed assign: {statement}")
            nets.join(verilog_name(sides[0]), verilog_name(sides[1]))
        else:
            cell = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", statement, re.S)
            if not cell:
                raise FlowError(f"unparsed statement: {statement[:80]}")
            kind, name, body = cell.group(1), verilog_name(cell.group(2)), cell.group(3)
            found = re.findall(r"\.(\w+)\s*\(\s*(" + IDENTIFIER + r")?\s*\)", body)
            if len(found) != len(re.findall(r"\.\w+\s*\(", body)) or not (found or physical(kind)):
                raise FlowError(f"unparsed connections of {name}")
            pins = {pin: verilog_name(net) for pin, net in found if net}
            instances[name] = (kind, pins)
    for kind, pins in instances.values():
        for pin, net in pins.items():
            pins[pin] = nets.find(net)
    port_nets = {nets.find(port): port for port in ports}
    return instances, port_nets


def physical(kind):
    return kind.removeprefix(KIT_PREFIX).startswith(PHYSICAL)


def routed_netlist(text, top=DESIGN):
    """Logic cells and their signal nets of the routed netlist, tie cells read as rails."""
    instances, port_nets = read_verilog(text, top)
    rails, ties, cells = {}, Counter(), {}
    for name, (kind, pins) in instances.items():
        if physical(kind):
            continue
        if kind == TIE_CELL:
            ties[kind] += 1
            for pin, net in pins.items():
                rails[net] = TIE_RAILS[pin]
            continue
        cells[name] = (kind, pins)

    # Name each net after its port, rail or first pin
    def label(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net in rails:
            return rails[net]
        if net in port_nets:
            return spice_name(port_nets[net])
        return None

    connections = {}
    for name, (kind, pins) in cells.items():
        key = spice_name(name)
        connections[key] = (kind, {pin: (label(net) or "net:" + net) for pin, net in pins.items()})
    return connections, ties


def spice_netlist(path, kit_cells, top=DESIGN):
    """Logic cells and their signal nets of the transistor-level control netlist."""
    subcircuits = read_cells(path)
    if top not in subcircuits:
        raise FlowError(f"no subcircuit {top} in {path}")
    ports, lines = subcircuits[top]
    connections = {}
    for fields in lines:
        local = fields[-1]
        if not local.startswith(LOCAL_PREFIX):
            raise FlowError(f"instance {fields[0]} is a {local}, not a transcribed kit cell")
        kind = KIT_PREFIX + local.removeprefix(LOCAL_PREFIX)
        if kind not in kit_cells:
            raise FlowError(f"instance {fields[0]}: {kind} is not a kit cell")
        pins = kit_cells[kind][0]
        nodes = fields[1:-1]
        if len(nodes) != len(pins):
            raise FlowError(f"instance {fields[0]} has {len(nodes)} nodes for {len(pins)} pins")
        signal = {}
        for pin, node in zip(pins, nodes):
            if pin in SUPPLY_PINS:
                continue
            signal[pin] = node if node in ports else "net:" + node
        name = fields[0][1:] if fields[0][0] in "xX" else fields[0]
        connections[name] = (kind, signal)
    return connections


def partition(connections):
    """Each net as (name or None, its set of pins), names kept for ports and rails only."""
    groups = {}
    for name, (kind, pins) in connections.items():
        for pin, net in pins.items():
            groups.setdefault(net, set()).add((name, pin))
    return Counter(
        (None if net.startswith("net:") else net, frozenset(members)) for net, members in groups.items()
    )


def compare(routed, spice):
    """Differences between the two netlists, one line each."""
    differences = []
    for name in sorted(set(spice) - set(routed)):
        differences.append(f"{name} ({spice[name][0]}) is only in the SPICE")
    for name in sorted(set(routed) - set(spice)):
        differences.append(f"{name} ({routed[name][0]}) is only in the routed netlist")
    for name in sorted(set(routed) & set(spice)):
        if routed[name][0] != spice[name][0]:
            differences.append(f"{name} is a {routed[name][0]} routed and a {spice[name][0]} in the SPICE")
    if not differences:
        routed_nets, spice_nets = partition(routed), partition(spice)
        for label, members in sorted((routed_nets - spice_nets).keys(), key=str):
            differences.append(f"routed net {label or ''} {sorted(members)} is not in the SPICE")
        for label, members in sorted((spice_nets - routed_nets).keys(), key=str):
            differences.append(f"SPICE net {label or ''} {sorted(members)} is not in the routed netlist")
    return differences


def cell_counts(connections):
    return Counter(kind for kind, pins in connections.values())


def def_components(text):
    """Cell count of every master placed in a DEF."""
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise FlowError("no COMPONENTS section in the DEF")
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(2), re.M)
    if len(masters) != int(section.group(1)):
        raise FlowError(f"the DEF declares {section.group(1)} components and lists {len(masters)}")
    return Counter(masters)


# Runs

def run(command, log, timeout, env=None):
    print(f"run_flow: {' '.join(command)} > {log}", flush=True)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} did not end within {timeout} s (log {log})")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit {result.returncode} (log {log})")
    with open(log, errors="replace") as handle:
        return handle.read()


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run atrpga_ctrl through the stock OpenROAD flow.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST") or os.path.join(ROOT, "spice", "atrpga_ctrl.spice"))
    parser.add_argument("--cores", default="2")
    args = parser.parse_args(argv)

    try:
        for variable in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise FlowError(f"{variable} is not set")
        flow_home = os.environ["FLOW_HOME"]
        liberty_dir = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
        work = os.path.abspath(args.work)
        if os.path.commonpath([work, os.path.abspath(flow_home)]) == os.path.abspath(flow_home):
            raise FlowError(f"the work folder {work} lies inside FLOW_HOME")

        # Run the stock flow in a clean work folder
        os.makedirs(work, exist_ok=True)
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
             f"WORK_HOME={work}", f"NUM_CORES={args.cores}"],
            os.path.join(work, "flow.log"), FLOW_TIMEOUT)
        tail = os.path.join("sky130hd", DESIGN, "base")
        results, reports, logs = (os.path.join(work, folder, tail) for folder in ("results", "reports", "logs"))

        # Read routing DRC and antenna violations
        drc, antenna = route_violations(read(os.path.join(logs, "5_2_route.log")),
                                        read(os.path.join(reports, "5_route_drc.rpt")))
        print(f"run_flow: routing DRC violations {drc}, antenna violations {antenna}")

        # Time both loop cuts at each corner
        slacks = {}
        for corner, library in CORNERS.items():
            worst, paths = [], {}
            for cut in CUTS:
                env = dict(os.environ, FLOW_CUT=cut, FLOW_LIBERTY=os.path.join(liberty_dir, library),
                           FLOW_ODB=os.path.join(results, "6_final.odb"),
                           FLOW_SDC=os.path.join(ROOT, "flow", "constraint.sdc"),
                           FLOW_SPEF=os.path.join(results, "6_final.spef"))
                for name in ("FLOW_ODB", "FLOW_SPEF"):
                    read(env[name])
                log = os.path.join(work, f"sta_{corner}_{cut}.log")
                text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                            os.path.join(ROOT, "flow", "sta.tcl")], log, STA_TIMEOUT, env)
                setup, hold = sta_slacks(text)
                print(f"run_flow: {corner} ({library}), cut at {cut}: setup {setup:.4f} ns, hold {hold:.4f} ns")
                worst += [setup, hold]
                paths[setup] = (log, text)

            # Print the paths of the cut with the least setup slack
            log, text = paths[min(paths)]
            start = text.find("Startpoint:")
            print(f"run_flow: critical paths at {corner}, {log}")
            print(text[start:] if start >= 0 else "(none)")
            slacks[corner] = min(worst)

        # Compare the routed cells with the transistor-level netlist
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                           "sky130_fd_sc_hd.spice")
        routed, ties = routed_netlist(read(os.path.join(results, "6_final.v")))
        spice = spice_netlist(args.netlist, read_cells(kit))
        placed = def_components(read(os.path.join(results, "6_final.def")))
        routed_counts, spice_counts = cell_counts(routed), cell_counts(spice)
        print(f"run_flow: cells, routed netlist against {args.netlist}")
        for kind in sorted(set(routed_counts) | set(spice_counts)):
            print(f"  {kind:32s} routed {routed_counts[kind]:4d}  spice {spice_counts[kind]:4d}")
        print(f"  {'total':32s} routed {sum(routed_counts.values()):4d}  spice {sum(spice_counts.values()):4d}")
        for kind, count in sorted(ties.items()):
            print(f"  tie cells: {count} {kind}, read as the SPICE's ties to vss and vdd")
        print("run_flow: placed cells in the DEF")
        for kind, count in sorted(placed.items()):
            print(f"  {kind:40s} {count:4d}")
        unlisted = {kind: count - routed_counts[kind] - ties[kind] for kind, count in placed.items()
                    if not physical(kind) and count != routed_counts[kind] + ties[kind]}
        differences = compare(routed, spice)
        differences += [f"{count} {kind} placed but not in the routed netlist" for kind, count in unlisted.items()]
        for line in differences:
            print(f"  difference: {line}")
        print(f"run_flow: {len(differences)} netlist differences")
    except (OSError, ValueError, FlowError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    # Report the figures
    # Netlist differences count as violations, so a routed block that is not the simulated
    # circuit fails the violations row with the count printed above.
    print(f"violations = {drc + antenna + len(differences)}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
