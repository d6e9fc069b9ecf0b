"""benches/restore_live.py (the restore_live bench's post script) on synthetic records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

import signals
from signals import pwl, spice_time

SPEC = importlib.util.spec_from_file_location(
    "restore_live", Path(__file__).resolve().parent.parent / "benches" / "restore_live.py")
live = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(live)

T_END = 60e-3
VREF = 0.7
EDGE = 20e-9
T_STEP = 30e-3
MID = T_STEP + 0.5e-6  # the step's mid-point
BAND = 10e-3


def logic(rises, falls=(), high=False):
    """1.8 V logic points to the end of the record (signals.logic)."""
    return signals.logic(rises, falls, high, end=T_END, edge=EDGE)


def record(size=0.5, tau=0.5e-3, pre=2e-3, pre_offset=1e-3, late=0.0, stuck=0.0, ready=6.4e-3,
           step=0.05):
    """A record as the deck writes it: ELP1 - ELN1 a 5 mVpp 100 Hz sine from 10 ms plus a held
    step at 30 ms; OUT1 - VREF is 100 times the sine plus an error: pre_offset + pre sin(200 Hz)
    from 20 ms to the step (and 30 mV at 22 ms, outside the 5 ms before the step), then size
    decaying with tau to stuck, plus late decaying with 0.2 ms from 45 ms. RS1 pulses once in the
    wake and twice after the step."""
    vstep = [(0, 0.9), (T_STEP, 0.9), (T_STEP + 1e-6, 0.9 + step), (T_END, 0.9 + step)]
    rs1 = logic([3e-3, 30.05e-3, 30.5e-3], [3.244e-3, 30.294e-3, 30.744e-3])
    rdy1 = logic([ready])
    pd = logic([], [0.1e-3], high=True)
    blip = [(0, 0), (21.9e-3, 0), (22e-3, 30e-3), (22.1e-3, 30e-3), (22.2e-3, 0), (T_END, 0)]
    corners = [p[0] for sig in (vstep, rs1, rdy1, pd, blip) for p in sig] + [45e-3]
    t = np.union1d(spice_time(0.0, T_END, 5e-6), corners)
    sine = np.where(t >= 10e-3, 2.5e-3 * np.sin(2 * np.pi * 100 * (t - 10e-3)), 0.0)
    vs = pwl(t, vstep)
    wobble = pre_offset + pre * np.sin(2 * np.pi * 200 * (t - 20e-3))
    err = np.where((t >= 20e-3) & (t < MID), wobble, 0.0) + pwl(t, blip)
    after = np.clip(t - MID, 0, None)
    err += np.where(t >= MID, size * np.exp(-after / tau) + stuck * (1 - np.exp(-after / tau)), 0.0)
    err += np.where(t >= 45e-3, late * np.exp(-np.clip(t - 45e-3, 0, None) / 0.2e-3), 0.0)
    vref = pwl(t, [(0, 0), (0.1e-3, 0), (1e-3, VREF), (T_END, VREF)])
    return {
        "time": t, "out1": vref + 100 * sine + err, "vref": vref, "vin1": vs - 0.9 + sine,
        "vstep": vs, "pd": pwl(t, pd), "rs1": pwl(t, rs1), "rdy1": pwl(t, rdy1),
    }


def test_known_restore_time():
    f = live.figures(record())
    assert f["restore_live_ms"] == pytest.approx(1e3 * 0.5e-3 * np.log(0.5 / BAND), rel=2e-3)


def test_restore_time_halves_with_tau():
    one = live.figures(record(tau=0.5e-3))["restore_live_ms"]
    half = live.figures(record(tau=0.25e-3))["restore_live_ms"]
    assert one / half == pytest.approx(2.0, rel=2e-3)


def test_a_later_excursion_sets_the_time():
    # 30 mV at 45 ms, decaying with 0.2 ms: the last exit from the band counts
    f = live.figures(record(late=30e-3))
    exact = 45e-3 - MID + 0.2e-3 * np.log(30e-3 / BAND)
    assert f["restore_live_ms"] == pytest.approx(1e3 * exact, rel=1e-3)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_pre_error_either_sign(offset):
    # +-1 mV offset plus 2 mV at 200 Hz: 3 mV at one peak, 1 mV at the other; the 30 mV at 22 ms
    # lies before the 5 ms span
    f = live.figures(record(pre=2e-3, pre_offset=offset))
    assert f["pre_err_mv"] == pytest.approx(3.0, rel=1e-3)


def test_restores_after_the_step_and_ready():
    f = live.figures(record())
    assert f["restores"] == 2
    assert f["ready_ms"] == pytest.approx(6.3, abs=1e-4)


def test_never_settles_gives_the_span_as_a_lower_bound():
    f = live.figures(record(stuck=15e-3))
    assert f["live_settled"] == 0
    assert f["restore_live_ms"] == pytest.approx(1e3 * (T_END - MID), abs=1e-3)
    assert f["end_err_mv"] == pytest.approx(15.0, rel=0.01)
    g = live.figures(record(stuck=-15e-3))
    assert g["live_settled"] == 0 and g["end_err_mv"] == pytest.approx(-15.0, rel=0.01)


def test_settled_run_says_so():
    assert live.figures(record())["live_settled"] == 1


def test_ready_after_the_sine_began_fails():
    with pytest.raises(ValueError, match="after the sine began"):
        live.figures(record(ready=10.5e-3))


def test_no_step_fails():
    with pytest.raises(ValueError, match="no rising crossing"):
        live.figures(record(step=0.0))


def write(path, data, rows=None):
    names = live.COLUMNS
    table = np.column_stack([data[n] for n in names])[:rows]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_the_row(tmp_path, monkeypatch, capsys):
    write(tmp_path / "restore_live.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    live.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["restore_live_ms"]) == pytest.approx(1e3 * 0.5e-3 * np.log(50), rel=2e-3)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled"])
def test_damaged_record_fails(tmp_path, monkeypatch, damage):
    signals.write_record(tmp_path / "restore_live.dat", record(), live.COLUMNS, damage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_:
        live.main()
    assert exit_.value.code not in (0, None)
