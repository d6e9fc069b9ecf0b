"""benches/metered.py on the macro's own netlist and on small known netlists."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("metered", ROOT / "benches/metered.py")
metered = importlib.util.module_from_spec(spec)
spec.loader.exec_module(metered)

SMALL = """* two blocks
.subckt other vdd a
Xa vdd a blk
.ends other
.subckt gulltail vdd vss a
XA vdd vss a blk
XB a
+ vdd vss blk
R1 a vss 1k
.ends gulltail
"""


def test_each_block_gets_its_own_meter():
    out = metered.metered(SMALL).splitlines()
    assert ".subckt gulltail_metered vdd vss a" in out
    assert "Vm_xa vdd vdd_xa 0" in out and "Vm_xb vdd vdd_xb 0" in out
    assert "XA vdd_xa vss a blk" in out
    assert "XB a vdd_xb vss blk" in out          # a continued line, its vdd in second place
    assert "R1 a vss 1k" in out                  # not an instance: left alone
    assert "Xa vdd a blk" not in out             # another subcircuit is not copied


def test_the_macro_keeps_every_line_but_the_supply_name():
    text = (ROOT / "design/gulltail.spice").read_text()
    out = metered.metered(text).splitlines()
    meters = [l for l in out if l.startswith("Vm_")]
    instances = [l for l in text.splitlines() if l[:1] in "xX" and " vdd " in f" {l} "]
    assert len(meters) == len(instances) >= 7
    body = [l for l in out if l[:1] in "xX"]
    assert not any(" vdd " in f" {l} " for l in body)


@pytest.mark.parametrize("text", ["", "* nothing\n.subckt other vdd\n.ends\n",
                                  ".subckt gulltail vdd a\nXA vdd a blk\n",       # never ends
                                  ".subckt gulltail vdd a\nR1 vdd a 1k\n.ends\n"])  # nothing metered
def test_incomplete_input_fails(text):
    with pytest.raises(ValueError):
        metered.metered(text)
