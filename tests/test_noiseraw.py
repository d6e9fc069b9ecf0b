"""noiseraw.read, leaves and by_instance on hand-written integrated-noise plots (tests/cases)."""

import math
from pathlib import Path

import pytest

from gulltail.noiseraw import RawError, by_instance, leaves, read

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_every_vector():
    t = read(CASES / "noise_contrib.raw")
    assert len(t) == 11
    assert t["inoise_total"] == pytest.approx(math.sqrt(9 + 16 + 36 + 64 + 1) * 1e-6, rel=1e-12)
    assert t["onoise_total"] == pytest.approx(100 * t["inoise_total"], rel=1e-12)


def test_leaves_are_the_finest_sources():
    lv = leaves(read(CASES / "noise_contrib.raw"))
    assert len(lv) == 6
    assert not any(n.endswith("pfet_01v8_lvt") or n.endswith("nfet_01v8") for n in lv)


def test_grouped_by_device_and_block():
    t = read(CASES / "noise_contrib.raw")
    dev = by_instance(t, depth=3)
    assert dev["xch.xota.xm3r"] == pytest.approx(10e-6, rel=1e-12)   # 6 and 8 in power
    assert dev["xch.xota.xm1"] == pytest.approx(5e-6, rel=1e-12)     # 3 and 4
    assert dev["bench"] == pytest.approx(1e-6, rel=1e-12)
    assert dev["xch.xprn.xdwa"] == 0.0
    block = by_instance(t, depth=2)
    assert block["xch.xota"] == pytest.approx(math.sqrt(125) * 1e-6, rel=1e-12)
    # the larger device is the mirror; swapping which is larger is caught by the two values above
    assert dev["xch.xota.xm3r"] > dev["xch.xota.xm1"]


def test_sources_that_do_not_add_up_fail():
    with pytest.raises(RawError, match="add up"):
        by_instance(read(CASES / "noise_contrib_missing_source.raw"))


@pytest.mark.parametrize("name, match", [
    ("noise_contrib_truncated.raw", "truncated"),
    ("noise_contrib_garbled.raw", "garbled"),
    ("no_such_file.raw", "cannot read"),
    ("good.dat", "count"),
])
def test_bad_files_fail(name, match):
    with pytest.raises(RawError, match=match):
        read(CASES / name)
