#!/usr/bin/env python3
"""Phase-margin bench in parts."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pm.sp"

# Three parts by default. Each ngspice holds about 0.64 GB since the control logic's cells are
# written with merged fingers (1.35 GB before, when three parts ran the 24 GB machine out of
# memory), so fifteen parts beside the other benches stay well within it; the pm bench starts
# late in the sign-off and is its tail (doc/design_notes.rst, "Run time of the benches"). The
# last part also measures the references at code 14.
PARTS = int(os.environ.get("PM_PARTS", "3"))


def code_ranges(parts):
    """Contiguous code ranges, first and last, that split codes 0 to 14 into parts."""
    if not 1 <= parts <= 15:
        raise SystemExit(f"pm_parts: {parts} parts cannot split 15 codes")
    bounds = [round(15 * index / parts) for index in range(parts + 1)]
    return [(bounds[index], bounds[index + 1] - 1) for index in range(parts)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"pm_parts: {name} is not set")
    return value


def inlined(text):
    """The deck with its .include lines of benches/ replaced by the files' text."""
    def replace(match):
        return (ROOT / match.group(1)).read_text()
    return re.sub(r"^\.include (benches/\S+)$", replace, text, flags=re.M)


def part_deck(template, header, netlist, first, last):
    lines = template.splitlines()
    body = inlined("\n".join(lines[1:]))
    body, count = re.subn(r"^let code_first = 0\nlet code_last = 14\nlet references = 1$",
                          f"let code_first = {first}\nlet code_last = {last}\n"
                          f"let references = {1 if last == 14 else 0}", body, flags=re.M)
    if count != 1:
        raise SystemExit(f"pm_parts: {DECK} has no code range to set")
    return "\n".join([f"{lines[0]}, codes {first} to {last}", f".include {header}", f".include {netlist}", body, ""])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    template = DECK.read_text()

    # write and start every part
    runs = []
    for first, last in code_ranges(PARTS):
        deck = folder / f"pm_c{first}_c{last}.sp"
        deck.write_text(part_deck(template, header, netlist, first, last))
        log = open(folder / f"pm_c{first}_c{last}.log", "w")
        print(f"pm_parts: starting codes {first} to {last}", flush=True)
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT)))

    # wait for them all; any failure fails the bench
    start, failed = time.monotonic(), []
    for deck, log, process in runs:
        code = process.wait()
        log.close()
        text = Path(log.name).read_text(errors="replace")
        trouble = re.search(r"^(Error\b.*|.*operating point failed.*|.*simulation\(s\) aborted.*)$", text, re.M)
        print(f"pm_parts: {deck.name} ended with {code} after {time.monotonic() - start:.0f} s", flush=True)
        if code or trouble:
            failed.append(f"{deck.name}: " + (trouble.group(0) if trouble else f"exit {code}"))
    if failed:
        for line in failed:
            print(f"pm_parts: {line}", file=sys.stderr)
        return 1

    # figures over every part
    sys.path.insert(0, str(ROOT))
    from atrpga import post
    return post.main(["pm", "--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
