import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import supply_split  # noqa: E402

TOP = """.include child.spice
.subckt farloop a b vdd vss
xone a b vdd vss child
xtwo b vss other
cw_a a vss 2f
.ends farloop
"""


def test_each_fed_block_gets_its_source():
    text, blocks = supply_split.split(TOP)
    assert blocks == ["xone"]
    lines = text.splitlines()
    assert "xone a b vdd_xone vss child" in lines
    assert "xtwo b vss other" in lines
    assert lines.index("vsupply_xone vdd vdd_xone 0") == lines.index(".ends farloop") - 1
    assert ".subckt farloop a b vdd vss" in lines


def test_other_subcircuits_untouched():
    text, _ = supply_split.split(".subckt child a vdd\nxin a vdd inv\n.ends child\n" + TOP)
    assert "xin a vdd inv" in text.splitlines()


@pytest.mark.parametrize("text", [
    TOP.replace("farloop", "other"),
    TOP.replace(".ends farloop\n", ""),
    TOP.replace("xone a b vdd vss child", "xone a b vss child"),
    TOP.replace("xone a b vdd vss child", "xone a b vdd vss child w=2"),
    TOP.replace("xone a b vdd vss child", "xone a b\n+ vdd vss child"),
])
def test_unreadable_tops_fail(text):
    with pytest.raises(supply_split.SplitError):
        supply_split.split(text)


def test_missing_file_fails(tmp_path):
    assert supply_split.main(["supply_split.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
