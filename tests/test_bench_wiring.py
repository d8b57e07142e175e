"""The flat bench copies wire the IP as the top level does."""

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


def joined_net(net):
    """A bench net as the top level names it: probe sides joined, block supplies on vdd."""
    net = net.removeprefix("xdut_")
    if re.fullmatch(r"vdd_\w+", net):
        return "vdd"
    return JOINED.get(net, net)


def differences(top, bench):
    """Instances whose nets or cell differ once the probe nets are joined."""
    found = sorted(set(top) ^ set(bench))
    for name in set(top) & set(bench):
        nets, cell = bench[name]
        joined = [joined_net(net) for net in nets]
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


def test_idd_front_matches_the_top():
    top = instances(ROOT / "spice" / "atrpga.spice")
    assert differences(top, instances(ROOT / "benches" / "atrpga_bench_idd.spi")) == []


def unmetered(path):
    """Blocks whose supply pin is not on a net of its own behind a 0 V ammeter from vdd."""
    text = path.read_text()
    ammeters = re.findall(r"^va\w+ vdd (xdut_vdd_\w+) dc 0$", text, re.M)
    found = []
    for name, (nets, _) in sorted(instances(path).items()):
        sharing = [other for other, (other_nets, _) in instances(path).items() if other_nets[0] == nets[0]]
        if nets[0] not in ammeters or len(sharing) > 1:
            found.append(name)
    return found


def test_idd_front_has_an_ammeter_for_every_block():
    assert unmetered(ROOT / "benches" / "atrpga_bench_idd.spi") == []


def test_a_block_left_on_the_shared_supply_is_found(tmp_path):
    text = (ROOT / "benches" / "atrpga_bench_idd.spi").read_text()
    shared = tmp_path / "shared.spi"
    shared.write_text(text.replace("xrtoi xdut_vdd_rtoi 0", "xrtoi vdd 0"))
    assert shared.read_text() != text
    assert unmetered(shared) == ["xrtoi"]
