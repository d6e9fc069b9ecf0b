"""benches/restore.py (the restore bench's post script) on synthetic records with known restores."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

import signals
from signals import pwl, spice_time

SPEC = importlib.util.spec_from_file_location(
    "restore_bench", Path(__file__).resolve().parent.parent / "benches" / "restore.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

T_END = 40e-3
VREF = 0.7
EDGE = 20e-9           # logic edges
STEPS = (10e-3, 20e-3, 30e-3)
LEVELS = (0.05, 0.0, 0.3)
BAND = 10e-3
MID = [s + 0.5e-6 for s in STEPS]    # each electrode edge's mid-point


def logic(rises, falls=(), high=False):
    """1.8 V logic points to the end of the record (signals.logic)."""
    return signals.logic(rises, falls, high, end=T_END, edge=EDGE)


def pulses(starts, width=244e-6):
    return logic(starts, [s + width for s in starts])


def hold_bump(t, t_on, t_off, size, tau=10e-6):
    """size, reached with tau from t_on, let go with tau from t_off."""
    rise = 1 - np.exp(-np.clip(t - t_on, 0, None) / tau)
    fall = np.exp(-np.clip(t - t_off, 0, None) / tau)
    return size * rise * fall


def record(taus=(0.3e-3, 0.1e-3, 0.2e-3), sizes=(0.4, -0.4, 0.8), vref_dv=0.3e-3,
           ch2_dv=-0.5e-3, ready1=6.4e-3, levels=LEVELS, ch2_hit=True, stuck=0.0):
    """A record as the deck writes it: after each electrode step OUT1 - VREF jumps by sizes[k] and
    decays with taus[k]; VREF moves by vref_dv and OUT2 - VREF by ch2_dv, both in 32 to 35 ms,
    after a wake whose own moves are larger and come before the first step. RS1 pulses once, twice
    and three times after the three steps (and once in the wake); RS2 pulses once in the wake and,
    with ch2_hit, once at 25 ms, when READY2 drops for 0.5 ms. After the last step OUT1 - VREF
    decays to stuck."""
    vin = [(0.0, 0.0)]
    for s, level in zip(STEPS, levels):
        vin += [(s, vin[-1][1]), (s + 1e-6, level)]
    vin += [(T_END, vin[-1][1])]
    rs1 = pulses([3e-3, 10.05e-3, 20.05e-3, 20.4e-3, 30.05e-3, 30.4e-3, 30.75e-3])
    rs2 = pulses([3e-3, 25.0e-3] if ch2_hit else [3e-3])
    rdy1 = logic([ready1])
    rdy2 = logic([6.45e-3, 25.55e-3], [25.05e-3]) if ch2_hit else logic([6.45e-3])
    pd = logic([], [0.1e-3], high=True)
    corners = [p[0] for sig in (vin, rs1, rs2, rdy1, rdy2, pd) for p in sig]
    t = np.union1d(spice_time(0.0, T_END, 5e-6), corners)
    err1 = np.zeros_like(t)
    for m, tau, size in zip(MID, taus, sizes):
        err1 += np.where(t >= m, size * np.exp(-np.clip(t - m, 0, None) / tau), 0.0)
    err1 += np.where(t >= MID[2], stuck * (1 - np.exp(-np.clip(t - MID[2], 0, None) / 0.2e-3)), 0)
    vref = pwl(t, [(0, 0), (0.1e-3, 0), (1e-3, VREF), (T_END, VREF)]) \
        + hold_bump(t, 32e-3, 35e-3, vref_dv)
    out2 = vref + 1e-3 + hold_bump(t, 2e-3, 3e-3, 0.2) + hold_bump(t, 32.5e-3, 34e-3, ch2_dv)
    return {
        "time": t, "out1": vref + err1, "out2": out2, "vref": vref, "vin1": pwl(t, vin),
        "pd": pwl(t, pd), "rs1": pwl(t, rs1), "rs2": pwl(t, rs2),
        "rdy1": pwl(t, rdy1), "rdy2": pwl(t, rdy2),
    }


def exact_ms(tau, size):
    return 1e3 * tau * np.log(abs(size) / BAND)


def test_known_restore_times():
    f = bench.figures(record())
    assert f["restore_ms_s1"] == pytest.approx(exact_ms(0.3e-3, 0.4), rel=2e-3)
    assert f["restore_ms_s2"] == pytest.approx(exact_ms(0.1e-3, 0.4), rel=2e-3)
    assert f["restore_ms_s3"] == pytest.approx(exact_ms(0.2e-3, 0.8), rel=2e-3)


@pytest.mark.parametrize("taus, worst", [((0.4e-3, 0.1e-3, 0.1e-3), 0),
                                         ((0.1e-3, 0.1e-3, 0.4e-3), 2),
                                         ((0.1e-3, 0.4e-3, 0.1e-3), 1)])
def test_longest_step_wins(taus, worst):
    sizes = (0.4, -0.4, 0.4)
    f = bench.figures(record(taus=taus, sizes=sizes))
    assert f["restore_ms"] == pytest.approx(exact_ms(taus[worst], 0.4), rel=2e-3)


def test_restores_counted_per_step():
    f = bench.figures(record())
    assert [f[f"restores_s{k}"] for k in (1, 2, 3)] == [1, 2, 3]


def test_ready_time():
    f = bench.figures(record())
    assert f["ready_ms"] == pytest.approx(6.3, abs=1e-4)


@pytest.mark.parametrize("vref_dv, ch2_dv, shift, dev", [(0.3e-3, -0.5e-3, 0.3, 0.5),
                                                         (-0.5e-3, 0.3e-3, 0.5, 0.3)])
def test_reference_change_larger_of_the_two(vref_dv, ch2_dv, shift, dev):
    # the wake moves VREF by 0.7 V and OUT2 - VREF by 0.2 V before the first step: not counted
    f = bench.figures(record(vref_dv=vref_dv, ch2_dv=ch2_dv))
    assert f["vref_shift_mv"] == pytest.approx(shift, rel=1e-3)
    assert f["out2_dev_mv"] == pytest.approx(dev, rel=1e-3)
    assert f["restore_ref_mv"] == pytest.approx(0.5, rel=1e-3)


def test_channel_2_restores_and_ready_low():
    # one RS2 pulse in the wake (before READY2: not counted), one at 25 ms with READY2 low 0.5 ms
    f = bench.figures(record())
    assert f["ch2_restores"] == 1
    assert f["ch2_ready_low_ms"] == pytest.approx(0.5, abs=2e-3)
    quiet = bench.figures(record(ch2_hit=False))
    assert quiet["ch2_restores"] == 0
    assert quiet["ch2_ready_low_ms"] == 0.0


def test_never_settles_fails():
    # OUT1 ends 15 mV off VREF after the last step
    with pytest.raises(ValueError, match="never settles"):
        bench.figures(record(stuck=15e-3))


def test_ready_after_the_first_step_fails():
    with pytest.raises(ValueError, match="READY1 rose"):
        bench.figures(record(ready1=10.2e-3))


@pytest.mark.parametrize("levels", [(0.05, 0.05, 0.3), (0.05, 0.0, 0.0)])
def test_missing_step_fails(levels):
    with pytest.raises(ValueError, match="no (rising|falling) crossing"):
        bench.figures(record(levels=levels))


def write(path, data, rows=None):
    names = bench.COLUMNS
    table = np.column_stack([data[n] for n in names])[:rows]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_the_row(tmp_path, monkeypatch, capsys):
    write(tmp_path / "restore.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["restore_ms"]) == pytest.approx(exact_ms(0.3e-3, 0.4), rel=1e-3)
    assert float(printed["restore_ref_mv"]) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled"])
def test_damaged_record_fails(tmp_path, monkeypatch, damage):
    signals.write_record(tmp_path / "restore.dat", record(), bench.COLUMNS, damage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_:
        bench.main()
    assert exit_.value.code not in (0, None)
