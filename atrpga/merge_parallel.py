"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn transistor as its own instance. Fingers that share all four
nets, model and geometry (width, length, diffusion areas and perimeters, with drain and source
taken either way round) are one device electrically; this writes each such group once with m=N,
which multiplies the device, and the kit's mult=N, which scales its mismatch sigma as the average
of N fingers does, and copies every other line (capacitors, resistors, subcircuit lines) as it
is. The simulator then evaluates one model instance where there were N identical ones. Each kit
device's name gets its terminal nets appended, so that the noise bench can group the drawn
devices by the nets they sit on.

    python3 -m atrpga.merge_parallel EXTRACTED.spice MERGED.spice
"""

import re
import sys
from collections import OrderedDict

FET = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s*(.*)$", re.I)
PARAM = re.compile(r"(\w+)=(\S+)")


def join_continuations(lines):
    """SPICE lines with their '+' continuations folded in."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def fet_key(match):
    """Nets, model and geometry of one finger, the same whichever end is called drain."""
    _, drain, gate, source, body, model, rest = match.groups()
    params = dict(PARAM.findall(rest))
    if "mult" in params or "m" in params:
        return None  # already multiplied: leave as written
    drain_end = (drain, params.get("ad", "0"), params.get("pd", "0"))
    source_end = (source, params.get("as", "0"), params.get("ps", "0"))
    ends = tuple(sorted([drain_end, source_end]))
    others = tuple(sorted((k, v) for k, v in params.items() if k not in ("ad", "pd", "as", "ps")))
    return (model.lower(), gate, body, ends, others)


def with_nets(line):
    """A kit device's line with its terminal nets added to its name (X12 a b -> X12_a_b a b), so
    that a noise or operating-point listing tells which nets a drawn device sits on."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return line
    for index, field in enumerate(fields[1:], 1):
        if field.lower().startswith("sky130_fd_pr__"):
            fields[0] = "_".join(fields[:index])
            return " ".join(fields)
    return line


def merge(lines):
    """Lines of the netlist with parallel fingers merged; the number of instances before and after."""
    out, groups, before = [], None, 0
    for line in join_continuations(lines):
        if line.lower().startswith(".subckt"):
            groups = OrderedDict()
            out.append(line)
            continue
        if line.lower().startswith(".ends") and groups is not None:
            for key, (first, count) in groups.items():
                out.append(with_nets(first if count == 1 else f"{first} m={count} mult={count}"))
            groups = None
            out.append(line)
            continue
        match = FET.match(line) if groups is not None else None
        key = fet_key(match) if match else None
        if key is None:
            out.append(with_nets(line) if groups is not None else line)
            continue
        before += 1
        if key in groups:
            groups[key] = (groups[key][0], groups[key][1] + 1)
        else:
            groups[key] = (line, 1)
    after = sum(1 for line in out if FET.match(line))
    return out, before, after


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.readlines()
    out, before, after = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* written by atrpga/merge_parallel.py from {source}: {before} fingers as {after} devices\n")
        handle.write("\n".join(out) + "\n")
    print(f"merge_parallel: {source}: {before} fingers as {after} devices")


if __name__ == "__main__":
    main()
