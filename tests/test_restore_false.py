"""benches/restore_false.py (the restore_false bench's post script) on synthetic records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

import signals
from signals import pwl, spice_time

SPEC = importlib.util.spec_from_file_location(
    "restore_false", Path(__file__).resolve().parent.parent / "benches" / "restore_false.py")
false_ = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(false_)

T_END = 40e-3
VREF = 0.7
EDGE = 20e-9


def logic(rises, falls=(), high=False):
    """1.8 V logic points to the end of the record (signals.logic)."""
    return signals.logic(rises, falls, high, end=T_END, edge=EDGE)


def pulses(starts, width=244e-6):
    return logic(starts, [s + width for s in starts])


def record(rs1=(3e-3, 12e-3, 30e-3), rs2=(6.45e-3, 25e-3), ready2=(6.5e-3,), bump1=-0.1,
           bump2=0.15):
    """A record as the deck writes it: READY1 rises at 6.4 ms, READY2 at 6.5 ms; OUT1 - VREF is
    0.3 V at 100 Hz plus bump1 held over 28 to 39 ms, OUT2 - VREF 0.2 V at 2 kHz plus bump2 held
    over 15 to 16 ms, both 1 V over 1 to 2 ms (the wake, before READY)."""
    points = {"pd": logic([], [0.1e-3], high=True), "rdy1": logic([6.4e-3]),
              "rdy2": logic(ready2), "rs1": pulses(rs1), "rs2": pulses(rs2)}
    holds = {1: [(0, 0), (28e-3, 0), (28.01e-3, bump1), (39e-3, bump1), (39.01e-3, 0), (T_END, 0)],
             2: [(0, 0), (15e-3, 0), (15.01e-3, bump2), (16e-3, bump2), (16.01e-3, 0), (T_END, 0)]}
    wake = [(0, 0), (1e-3, 0), (1.01e-3, 1.0), (2e-3, 1.0), (2.01e-3, 0), (T_END, 0)]
    corners = [p[0] for sig in list(points.values()) + list(holds.values()) + [wake] for p in sig]
    t = np.union1d(spice_time(0.0, T_END, 5e-6), corners)
    d = {"time": t, "vref": np.full_like(t, VREF)}
    d.update({name: pwl(t, p) for name, p in points.items()})
    d["out1"] = VREF + 0.3 * np.sin(2 * np.pi * 100 * t) + pwl(t, holds[1]) + pwl(t, wake)
    d["out2"] = VREF + 0.2 * np.sin(2 * np.pi * 2e3 * t) + pwl(t, holds[2]) + pwl(t, wake)
    return d


def test_restores_after_each_ready():
    # RS1 at 3 ms (the wake) is not counted; RS2 at 6.45 ms, after READY1 but before READY2, is not
    f = false_.figures(record())
    assert f["restores_ch1"] == 2
    assert f["restores_ch2"] == 1
    assert f["restores"] == 3


def test_restores_the_other_way_round():
    f = false_.figures(record(rs1=(3e-3,), rs2=(6.45e-3, 12e-3, 25e-3, 33e-3)))
    assert f["restores_ch1"] == 0
    assert f["restores_ch2"] == 3
    assert f["restores"] == 3


def test_no_restore():
    assert false_.figures(record(rs1=(), rs2=()))["restores"] == 0


@pytest.mark.parametrize("bump1, bump2", [(-0.1, 0.15), (0.1, -0.15)])
def test_peaks_either_sign(bump1, bump2):
    # a bump of either sign held over both of a sine's peaks: 0.3 + 0.1 V and 0.2 + 0.15 V (the
    # 1 V of the wake comes before READY)
    f = false_.figures(record(bump1=bump1, bump2=bump2))
    assert f["out_peak_mv_ch1"] == pytest.approx(400.0, rel=2e-3)
    assert f["out_peak_mv_ch2"] == pytest.approx(350.0, rel=2e-3)


def test_ready_times():
    f = false_.figures(record())
    assert f["ready_ms_ch1"] == pytest.approx(6.3, abs=1e-4)
    assert f["ready_ms_ch2"] == pytest.approx(6.4, abs=1e-4)


def test_ready_never_rose_fails():
    with pytest.raises(ValueError, match="no rising crossing"):
        false_.figures(record(ready2=()))


def write(path, data, rows=None):
    names = false_.COLUMNS
    table = np.column_stack([data[n] for n in names])[:rows]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_the_row(tmp_path, monkeypatch, capsys):
    write(tmp_path / "restore_false.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    false_.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["restores"]) == 3


@pytest.mark.parametrize("damage", ["missing", "short", "garbled"])
def test_damaged_record_fails(tmp_path, monkeypatch, damage):
    signals.write_record(tmp_path / "restore_false.dat", record(), false_.COLUMNS, damage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_:
        false_.main()
    assert exit_.value.code not in (0, None)
