"""noiseraw.read, leaves and by_instance on integrated-noise plots that tests/cases/
make_noise_contrib.py writes into a temporary folder."""

import importlib.util
import math
from pathlib import Path

import pytest

from gulltail.noiseraw import RawError, by_instance, leaves, read

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("make_noise_contrib", HERE / "cases" / "make_noise_contrib.py")
make_noise_contrib = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_noise_contrib)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_contrib")
    make_noise_contrib.write_all(folder)
    return folder


def test_reads_every_vector(cases):
    t = read(cases / "noise_contrib.raw")
    assert len(t) == 11
    assert t["inoise_total"] == pytest.approx(math.sqrt(9 + 16 + 36 + 64 + 1) * 1e-6, rel=1e-12)
    assert t["onoise_total"] == pytest.approx(100 * t["inoise_total"], rel=1e-12)


def test_leaves_are_the_finest_sources(cases):
    lv = leaves(read(cases / "noise_contrib.raw"))
    assert len(lv) == 6
    assert not any(n.endswith("pfet_01v8_lvt") or n.endswith("nfet_01v8") for n in lv)


def test_grouped_by_device_and_block(cases):
    t = read(cases / "noise_contrib.raw")
    dev = by_instance(t, depth=3)
    assert dev["xch.xota.xm3r"] == pytest.approx(10e-6, rel=1e-12)   # 6 and 8 in power
    assert dev["xch.xota.xm1"] == pytest.approx(5e-6, rel=1e-12)     # 3 and 4
    assert dev["bench"] == pytest.approx(1e-6, rel=1e-12)
    assert dev["xch.xprn.xdwa"] == 0.0
    block = by_instance(t, depth=2)
    assert block["xch.xota"] == pytest.approx(math.sqrt(125) * 1e-6, rel=1e-12)
    # the larger device is the mirror; swapping which is larger is caught by the two values above
    assert dev["xch.xota.xm3r"] > dev["xch.xota.xm1"]


def test_sources_that_do_not_add_up_fail(cases):
    with pytest.raises(RawError, match="add up"):
        by_instance(read(cases / "noise_contrib_missing_source.raw"))


def test_a_parent_is_no_leaf_whatever_sorts_between():
    # "x1-b" sorts between "x1" and its source "x1.id": x1 is still a parent, not a leaf
    t = {"inoise_total": 5.0, "inoise_total.m.x1": 3.0, "inoise_total.m.x1-b": 4.0,
         "inoise_total.m.x1.id": 3.0}
    assert leaves(t) == {"inoise_total.m.x1-b": 4.0, "inoise_total.m.x1.id": 3.0}


@pytest.mark.parametrize("name, match", [
    ("noise_contrib_truncated.raw", "truncated"),
    ("noise_contrib_garbled.raw", "garbled"),
    ("no_such_file.raw", "cannot read"),
    ("good.dat", "count"),
])
def test_bad_files_fail(cases, name, match):
    folder = HERE / "cases" if name.endswith(".dat") else cases
    with pytest.raises(RawError, match=match):
        read(folder / name)
