"""wavefile.read on hand-written wrdata files in tests/cases."""

from pathlib import Path

import numpy as np
import pytest

from gulltail.wavefile import WaveError, read

CASES = Path(__file__).parent / "cases"


def test_reads_header_names_and_scale():
    data = read(CASES / "good.dat")
    assert list(data) == ["time", "v(out)", "v(vref)"]
    assert np.allclose(data["time"], [0, 1e-4, 2e-4, 3e-4, 4e-4], rtol=0, atol=1e-15)


def test_breakpoint_written_twice_keeps_last_row():
    data = read(CASES / "good.dat")
    assert data["v(out)"][2] == pytest.approx(0.95)
    assert data["v(out)"].size == 5


def test_columns_selects_and_keeps_scale():
    data = read(CASES / "good.dat", columns=["v(vref)"])
    assert list(data) == ["time", "v(vref)"]
    assert data["v(vref)"][3] == pytest.approx(0.901)


def test_until_reached_within_margin():
    read(CASES / "good.dat", until=4e-4 * (1 + 0.5e-6))


def check_refused(name, match, **kwargs):
    path = CASES / name
    with pytest.raises(WaveError, match=match) as err:
        read(path, **kwargs)
    assert str(path) in str(err.value)


def test_missing_file():
    check_refused("absent.dat", "no such file")


def test_empty_file():
    check_refused("empty.dat", "empty file")


def test_header_without_names():
    check_refused("no_names.dat", "not column names")


def test_garbled_number():
    check_refused("garbled.dat", r":3: '9.1000000x0e-01' is not a finite number")


def test_nan_refused():
    check_refused("nan.dat", r":3: 'nan' is not a finite number")


def test_row_missing_a_column():
    check_refused("short_row.dat", r":3: 2 values, but the header names 3")


def test_last_line_cut_mid_row():
    check_refused("cut_last.dat", r":4: 2 values")


def test_single_row():
    check_refused("one_row.dat", "need at least 2")


def test_truncated_record():
    check_refused("truncated.dat", "short of 0.0004", until=4e-4)


def test_duplicate_scale_point_out_of_order():
    check_refused("duplicate.dat", r":5: time goes from 0.0002 back to 0.0001")


def test_absent_column():
    check_refused("good.dat", r"no column 'v\(in\)'", columns=["v(out)", "v(in)"])


def test_wave_error_is_value_error():
    assert issubclass(WaveError, ValueError)


def test_scale_written_per_vector():
    check_refused("two_scales.dat", "column 'time' appears twice")
