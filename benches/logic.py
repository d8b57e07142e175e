#!/usr/bin/env python3
"""Control logic bench in Icarus."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from atrpga import ctrl_spice  # noqa: E402

TESTBENCH_DIR = ROOT / "benches" / "logic"
GATE_VERILOG = ROOT / "build" / "ctrl" / "atrpga_ctrl.v"
GATE_JSON = ROOT / "build" / "ctrl" / "atrpga_ctrl.json"
TOP = "atrpga_ctrl"

# FUNCTIONAL selects the kit's zero-delay cell models; UNIT_DELAY is read only in the kit's
# flip-flop and latch cell models, which this logic does not use, and is set to keep them quiet.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

SOURCES = {
    "rtl": [ROOT / "rtl" / "atrpga_ctrl_core.sv", ROOT / "rtl" / "atrpga_ctrl.sv"],
    "gate": [GATE_VERILOG],
}
TESTBENCHES = {"bench": "atrpga_ctrl_tb", "reset": "atrpga_ctrl_reset_tb"}
FIELDS = {
    "bench": ("checks", "mismatches", "complements", "overlaps", "unsettled"),
    "reset": ("cases", "unknown_at_power_up", "unknowns", "mismatches"),
}

# vectors each testbench applies: 32 static, 512 for the code changes, 48 for the enable
# toggles and 768 for the changes while disabled; 160 power-up cases
EXPECTED_COUNT = {"bench": ("checks", 1360), "reset": ("cases", 160)}

DETAIL = re.compile(r"^(logic_bench|logic_reset): (.*)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    pass


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set; the kit's cell models are read from it")
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"kit cell models {path} not found")
    return paths


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found")
    return path


def parse_output(text, kind, netlist):
    """Figures of one simulation's summary line, and its detail lines.

    Every line must be a detail line, the one summary line of this kind and netlist, or the
    $finish line that ends the run; anything else, a missing field or a wrong vector count
    fails.
    """
    summary, details, finished = None, [], False
    for line in text.splitlines():
        if not line.strip():
            continue
        if FINISH.match(line):
            if finished:
                raise BenchError(f"{kind} {netlist}: $finish reported twice")
            finished = True
            continue
        if finished:
            raise BenchError(f"{kind} {netlist}: output after $finish: {line!r}")
        detail = DETAIL.match(line)
        if detail:
            details.append(detail.group(2))
            continue
        fields = line.split()
        if fields[:1] == ["summary"]:
            if summary is not None:
                raise BenchError(f"{kind} {netlist}: two summary lines")
            if fields[1:3] != [kind, netlist]:
                raise BenchError(f"{kind} {netlist}: summary of another run: {line!r}")
            summary = {}
            for field in fields[3:]:
                match = re.fullmatch(r"(\w+)=(\d+)", field)
                if not match or match.group(1) in summary:
                    raise BenchError(f"{kind} {netlist}: unreadable summary field {field!r}")
                summary[match.group(1)] = int(match.group(2))
            continue
        raise BenchError(f"{kind} {netlist}: unexpected line {line!r}")
    if summary is None:
        raise BenchError(f"{kind} {netlist}: no summary line")
    if not finished:
        raise BenchError(f"{kind} {netlist}: the run did not reach $finish")
    if set(summary) != set(FIELDS[kind]):
        raise BenchError(f"{kind} {netlist}: summary fields {sorted(summary)}, expected {sorted(FIELDS[kind])}")
    name, count = EXPECTED_COUNT[kind]
    if summary[name] != count:
        raise BenchError(f"{kind} {netlist}: {summary[name]} {name}, expected {count}")
    if kind == "reset" and summary["unknown_at_power_up"] != summary["cases"]:
        raise BenchError(f"{kind} {netlist}: only {summary['unknown_at_power_up']} of "
                         f"{summary['cases']} cases start with an unknown output")
    return summary, details


def simulate(kind, netlist, sources, folder, models):
    """Compile and run one testbench, and return its parsed output."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{netlist}: {source} not found; run make ctrl")
    image = folder / f"{netlist}_{kind}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wimplicit", *DEFINES, "-I", str(TESTBENCH_DIR), "-s", TESTBENCHES[kind],
               "-o", str(image), *map(str, models), *map(str, sources),
               str(TESTBENCH_DIR / f"{TESTBENCHES[kind]}.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{netlist}_{kind}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"{kind} {netlist}: iverilog exit {compiled.returncode}\n{compiled.stderr.strip()}")

    # Fail on any compiler message, because a warning such as an implicit net can hide a broken
    # netlist that still simulates.
    if (compiled.stdout + compiled.stderr).strip():
        raise BenchError(f"{kind} {netlist}: iverilog wrote\n{(compiled.stdout + compiled.stderr).strip()}")

    run = subprocess.run([tool("vvp"), "-n", str(image), f"+netlist={netlist}"], capture_output=True,
                         text=True, cwd=folder)
    (folder / f"{netlist}_{kind}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"{kind} {netlist}: vvp exit {run.returncode}\n{run.stderr.strip()}")
    if run.stderr.strip():
        raise BenchError(f"{kind} {netlist}: vvp wrote to stderr: {run.stderr.strip()}")
    return parse_output(run.stdout, kind, netlist)


def verilog_instances(path):
    """Cell kind of every instance in a yosys Verilog netlist, by instance name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\($", line)
        if match:
            name = match.group(2).removeprefix("\\")
            if name in found:
                raise BenchError(f"{path}: instance {name} twice")
            found[name] = match.group(1)
    if not found:
        raise BenchError(f"{path}: no kit cell instances")
    return found


def json_instances(netlist, top=TOP):
    if top not in netlist.get("modules", {}):
        raise BenchError(f"module {top} not in the yosys netlist")
    return {name: cell["type"] for name, cell in netlist["modules"][top]["cells"].items()}


def instance_differences(simulated, written):
    """Instances whose name or kind differ between two netlists of one run."""
    differences = []
    for name in sorted(set(simulated) | set(written)):
        if simulated.get(name) != written.get(name):
            differences.append(f"instance {name}: {simulated.get(name, 'absent')} in the simulated "
                               f"netlist, {written.get(name, 'absent')} in the yosys JSON")
    return differences


def kind_counts(instances):
    return Counter(fields[-1] for fields in instances)


def spice_differences(expected_path, actual_path, top=TOP):
    """Instances and cells of the transistor-level netlist that differ from the expected one.

    Both files are read with ctrl_spice.read_cells. Each instance whose nodes or cell differ, or
    that only one file holds, counts once, as does each transcribed kit cell whose pins or
    transistors differ.
    """
    expected = ctrl_spice.read_cells(expected_path)
    try:
        actual = ctrl_spice.read_cells(actual_path)
    except ctrl_spice.ConversionError as error:
        raise BenchError(str(error)) from error
    if top not in actual:
        raise BenchError(f"{actual_path} holds no subcircuit {top}")
    differences = []

    # compare ports
    if actual[top][0] != expected[top][0]:
        differences.append(f"{top} ports {' '.join(actual[top][0])}, expected {' '.join(expected[top][0])}")

    # compare instances by name
    wanted = {fields[0]: fields[1:] for fields in expected[top][1]}
    found = {}
    for fields in actual[top][1]:
        if fields[0] in found:
            differences.append(f"instance {fields[0]} twice")
        found[fields[0]] = fields[1:]
    for name in sorted(set(wanted) | set(found)):
        if name not in found:
            differences.append(f"instance {name} ({wanted[name][-1]}) missing")
        elif name not in wanted:
            differences.append(f"instance {name} ({found[name][-1]}) not in the gate netlist")
        elif found[name] != wanted[name]:
            differences.append(f"instance {name}: {' '.join(found[name])}, expected {' '.join(wanted[name])}")

    # compare the transcribed kit cells in use
    for cell in sorted({fields[-1] for fields in expected[top][1]}):
        if cell not in actual:
            differences.append(f"cell {cell} missing")
        elif (actual[cell][0], sorted(actual[cell][1])) != (expected[cell][0], sorted(expected[cell][1])):
            differences.append(f"cell {cell} differs from the kit cell it transcribes")
    return differences, kind_counts(expected[top][1]), kind_counts(actual[top][1])


def compare_netlists(gate_verilog, gate_json, spice_netlist, folder, kit_cells):
    """Differences between the simulated gate netlist and the transistor-level one."""
    with open(gate_json) as handle:
        netlist = json.load(handle)
    differences = instance_differences(verilog_instances(gate_verilog), json_instances(netlist))
    try:
        expected_text = ctrl_spice.convert(netlist, kit_cells, TOP, Path(gate_json).name)
    except ctrl_spice.ConversionError as error:
        raise BenchError(f"{gate_json}: {error}") from error
    expected_path = Path(folder) / "expected_ctrl.spice"
    expected_path.write_text(expected_text)
    found, expected_kinds, actual_kinds = spice_differences(expected_path, spice_netlist)
    return differences + found, expected_kinds, actual_kinds


def setting(value, name):
    value = value or os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set and no option gives it")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the control logic's Icarus benches.")
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="transistor-level cells (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    try:
        folder = Path(setting(args.dir, "SIGNOFF_DIR")).resolve()
        spice_netlist = Path(setting(args.netlist, "SIGNOFF_NETLIST"))
        folder.mkdir(parents=True, exist_ok=True)
        models = kit_models()
        if not spice_netlist.is_file():
            raise BenchError(f"{spice_netlist} not found")
        failures = unknowns = 0

        # simulate the RTL and the gate netlist
        for netlist, sources in SOURCES.items():
            for kind in TESTBENCHES:
                print(f"logic: {kind} of the {netlist} netlist", flush=True)
                summary, details = simulate(kind, netlist, sources, folder, models)
                for line in details:
                    print(f"logic:   {line}")
                counts = ", ".join(f"{summary[field]} {field}" for field in FIELDS[kind])
                print(f"logic: {kind} {netlist}: {counts}", flush=True)
                if kind == "bench":
                    failures += sum(summary[field] for field in FIELDS[kind][1:])
                else:
                    unknowns += summary["unknowns"]
                    failures += summary["mismatches"]

        # compare the simulated cells with the transistor-level ones
        print(f"logic: comparing {GATE_VERILOG.name} with {spice_netlist}", flush=True)
        kit_cells = ctrl_spice.read_cells(ctrl_spice.default_cell_library())
        differences, expected_kinds, actual_kinds = compare_netlists(
            GATE_VERILOG, GATE_JSON, spice_netlist, folder, kit_cells)
        for kind in sorted(set(expected_kinds) | set(actual_kinds)):
            print(f"logic:   {kind}: {expected_kinds[kind]} simulated, {actual_kinds[kind]} in SPICE")
        for line in differences:
            print(f"logic:   {line}")
        print(f"logic: {len(differences)} netlist differences", flush=True)
        failures += len(differences)
    except (BenchError, ctrl_spice.ConversionError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
