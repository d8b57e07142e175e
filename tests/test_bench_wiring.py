"""The phase-margin bench wires the IP as the top level does."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# loop-probe nets of benches/atrpga_bench_pm.spi, joined again as the top level joins them
JOINED = {"k1p": "x1p", "k1n": "x1n", "o1pd": "o1p", "o1nd": "o1n", "k2p": "x2p", "k2n": "x2n",
          "o2pd": "outp", "o2nd": "outn", "pgd": "pg", "vsense": "vcmo", "0": "vss"}


def instances(path):
    """Subcircuit instances of a netlist as (name, nets, cell), continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        fields = line.split()
        if fields and re.match(r"x(ctrl|rtoi|vref|rnet|bank|ota)", fields[0]):
            found[fields[0]] = (fields[1:-1], fields[-1])
    return found


def differences(top, bench):
    """Instances whose nets or cell differ once the probe nets are joined."""
    found = sorted(set(top) ^ set(bench))
    for name in set(top) & set(bench):
        nets, cell = bench[name]
        joined = [JOINED.get(net.removeprefix("xdut_"), net.removeprefix("xdut_")) for net in nets]
        if (joined, cell) != top[name]:
            found.append(name)
    return found


def test_pm_front_matches_the_top():
    top = instances(ROOT / "spice" / "atrpga.spice")
    assert differences(top, instances(ROOT / "benches" / "atrpga_bench_pm.spi")) == []


def test_a_swapped_net_is_found(tmp_path):
    text = (ROOT / "benches" / "atrpga_bench_pm.spi").read_text()
    swapped = tmp_path / "swapped.spi"
    swapped.write_text(text.replace("xdut_k1p xdut_k1n xdut_o1pd", "xdut_k1n xdut_k1p xdut_o1pd"))
    assert swapped.read_text() != text
    top = instances(ROOT / "spice" / "atrpga.spice")
    assert differences(top, instances(swapped)) == ["xotac"]
