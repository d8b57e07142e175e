"""The phase-margin bench's parts cover every code once."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pm_parts  # noqa: E402


@pytest.mark.parametrize("parts", [1, 2, 3, 4, 15])
def test_parts_cover_every_code_once(parts):
    codes = [code for first, last in pm_parts.code_ranges(parts) for code in range(first, last + 1)]
    assert codes == list(range(15))


def test_too_many_parts_fail():
    with pytest.raises(SystemExit):
        pm_parts.code_ranges(16)


def test_part_deck_sets_its_codes_and_references():
    template = pm_parts.DECK.read_text()
    middle = pm_parts.part_deck(template, "HEADER", "NETLIST", 5, 9)
    last = pm_parts.part_deck(template, "HEADER", "NETLIST", 10, 14)
    assert "let code_first = 5\nlet code_last = 9\nlet references = 0" in middle
    assert "let code_first = 10\nlet code_last = 14\nlet references = 1" in last
    for deck in (middle, last):
        assert deck.splitlines()[1:3] == [".include HEADER", ".include NETLIST"]
        assert not re.search(r"^\.include benches/", deck, re.M)
        assert "vp1p xdut_o1pd xdut_o1p" in deck and "xotac vdd 0 xdut_x1p" in deck


def test_a_deck_without_its_code_range_fails():
    with pytest.raises(SystemExit):
        pm_parts.part_deck("title\n.control\nlet code = 0\n.endc\n", "HEADER", "NETLIST", 0, 4)
