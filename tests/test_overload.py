"""benches/overload.py (the overload bench's post script) on synthetic records with known steps."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from signals import spice_time

SPEC = importlib.util.spec_from_file_location(
    "overload", Path(__file__).resolve().parent.parent / "benches" / "overload.py")
overload = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(overload)

T_END = 45e-3
VREF = 0.7
TAU_REF = 10e-6        # VREF's response to a step of load
TAU_LEAD = 0.2e-3      # channel 2's recovery after the lead-on step
LEAD = 50e-3           # VREF's excursion at the lead-on step
EDGES = [2e-3, 12e-3, 17e-3, 27e-3, 32e-3]


def pwl(t, points):
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def hold_bump(t, t_on, t_off, size):
    """size, reached with TAU_REF from t_on, let go with TAU_REF from t_off."""
    rise = 1 - np.exp(-np.clip(t - t_on, 0, None) / TAU_REF)
    fall = np.exp(-np.clip(t - t_off, 0, None) / TAU_REF)
    return size * rise * fall


def record(pos=0.3e-3, neg=-0.7e-3, ch2_pos=-0.2e-3, ch2_neg=0.5e-3, lead=LEAD, hold=10e-3,
           ramp_end=0.86e-3, out1_pos=1.7, elp1_end=1.5, ch2_stuck=0.0):
    """A record as the deck writes it: VREF moves by pos in the positive hold and neg in the
    negative one, OUT2 - VREF by ch2_pos and ch2_neg; at the lead-on step VREF jumps by lead and
    OUT2 - VREF by -lead, both decaying with TAU_LEAD (to ch2_stuck for OUT2 - VREF)."""
    e0, e1, e2, e3, e4 = 2e-3, 2e-3 + hold, 17e-3, 17e-3 + hold, 32e-3
    corners = [0.1e-3, 0.10002e-3, 0.58e-3, 0.58002e-3, ramp_end] + \
        [e + d for e in (e0, e1, e2, e3, e4) for d in (0, 1e-6)]
    t = np.union1d(spice_time(0.0, T_END, 5e-6), corners)
    vin1 = pwl(t, [(0, 0), (e0, 0), (e0 + 1e-6, 0.02), (e1, 0.02), (e1 + 1e-6, 0), (e2, 0),
                   (e2 + 1e-6, -0.02), (e3, -0.02), (e3 + 1e-6, 0), (T_END, 0)])
    elp1 = pwl(t, [(0, 0.3), (e4, 0.3), (e4 + 1e-6, elp1_end), (T_END, elp1_end)])
    top = e4 + 1e-6                                  # the lead-on edge's top
    lead_decay = np.where(t >= top, np.exp(-np.clip(t - top, 0, None) / TAU_LEAD), 0.0)
    vref = VREF + hold_bump(t, e0, e1, pos) + hold_bump(t, e2, e3, neg) + lead * lead_decay
    stuck = np.where(t >= top, ch2_stuck * (1 - lead_decay), 0.0)
    out2 = vref + 1e-3 + hold_bump(t, e0, e1, ch2_pos) + hold_bump(t, e2, e3, ch2_neg) \
        - lead * lead_decay + stuck
    out1 = pwl(t, [(0, VREF), (e0, VREF), (e0 + 5e-6, out1_pos + 0.05), (e1, out1_pos),
                   (e1 + 5e-6, 0.0), (e2, 0.0), (e3, 0.05), (e3 + 5e-6, 0.0), (e4, 0.0),
                   (e4 + 5e-6, 1.7), (T_END, 1.7)])
    return {
        "time": t, "out1": out1, "out2": out2, "vref": vref, "vin1": vin1, "elp1": elp1,
        "fsg": pwl(t, [(0, 0), (0.58e-3, 0), (ramp_end, 1.8), (T_END, 1.8)]),
        "fs": pwl(t, [(0, 1.8), (0.58e-3, 1.8), (0.58002e-3, 0), (T_END, 0)]),
        "pd": pwl(t, [(0, 1.8), (0.1e-3, 1.8), (0.10002e-3, 0), (T_END, 0)]),
    }


def test_known_shifts():
    f = overload.figures(record())
    assert f["vref_shift_pos_mv"] == pytest.approx(0.3, rel=1e-3)
    assert f["vref_shift_neg_mv"] == pytest.approx(0.7, rel=1e-3)
    assert f["vref_shift_mv"] == pytest.approx(0.7, rel=1e-3)
    assert f["out2_shift_pos_mv"] == pytest.approx(0.2, rel=1e-3)
    assert f["out2_shift_neg_mv"] == pytest.approx(0.5, rel=1e-3)
    assert f["out2_shift_mv"] == pytest.approx(0.5, rel=1e-3)


def test_worst_sign_wins_in_either_order():
    f = overload.figures(record(pos=-0.7e-3, neg=0.3e-3, ch2_pos=0.5e-3, ch2_neg=-0.2e-3))
    assert f["vref_shift_pos_mv"] == pytest.approx(0.7, rel=1e-3)
    assert f["vref_shift_neg_mv"] == pytest.approx(0.3, rel=1e-3)
    assert f["vref_shift_mv"] == pytest.approx(0.7, rel=1e-3)
    assert f["out2_shift_mv"] == pytest.approx(0.5, rel=1e-3)


def test_factor_two():
    one = overload.figures(record(pos=0.4e-3, neg=-0.1e-3))["vref_shift_mv"]
    two = overload.figures(record(pos=0.8e-3, neg=-0.1e-3))["vref_shift_mv"]
    assert two / one == pytest.approx(2.0, rel=1e-3)


def test_lead_on_excursion_and_recovery():
    f = overload.figures(record())
    assert f["vref_leadon_mv"] == pytest.approx(50.0, rel=1e-3)
    assert f["ch2_recovered"] == 1
    exact = 0.5e-6 + TAU_LEAD * np.log(LEAD / 1e-3)   # 1 mV band, from the edge's mid-point
    assert f["ch2_recovery_ms"] == pytest.approx(1e3 * exact, rel=0.01)


def test_channel_2_stuck_outside_the_band():
    f = overload.figures(record(ch2_stuck=-5e-3))
    assert f["ch2_recovered"] == 0
    assert "ch2_recovery_ms" not in f
    assert f["ch2_end_mv"] == pytest.approx(-5.0, rel=1e-3)


def test_rail_times_and_levels():
    f = overload.figures(record())
    assert f["out1_rail_pos_ms"] == pytest.approx(10.0, abs=0.01)
    assert f["out1_rail_neg_ms"] == pytest.approx(10.0, abs=0.01)
    # OUT1 droops from 1.75 to 1.7 V in the positive hold and creeps up to 0.05 V in the negative
    assert f["out1_pos_v"] == pytest.approx(1.7, abs=1e-4)
    assert f["out1_neg_v"] == pytest.approx(0.05, abs=1e-4)
    low = overload.figures(record(out1_pos=1.0))     # 0.3 to 0.35 V above VREF: never railed
    assert low["out1_rail_pos_ms"] == 0.0
    assert low["out1_pos_v"] == pytest.approx(1.0, abs=1e-4)


def test_wake_figures():
    f = overload.figures(record())
    assert f["t_release_us"] == pytest.approx(480.0, abs=0.1)
    assert f["ramp_end_us"] == pytest.approx(0.58e3 + 0.95 * 280, abs=0.5)


def test_ramp_after_the_first_step_fails():
    with pytest.raises(ValueError, match="gate ramp"):
        overload.figures(record(ramp_end=2.5e-3))


def test_short_hold_fails():
    with pytest.raises(ValueError, match="hold lasts"):
        overload.figures(record(hold=9e-3))


def test_missing_lead_on_step_fails():
    with pytest.raises(ValueError, match="no rising crossing"):
        overload.figures(record(elp1_end=0.3))


def write(path, data, rows=None):
    names = overload.COLUMNS
    table = np.column_stack([data[n] for n in names])[:rows]
    lines = [" ".join(names)] + [" ".join(f"{v:.10e}" for v in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_the_row(tmp_path, monkeypatch, capsys):
    write(tmp_path / "overload.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    overload.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vref_shift_mv"]) == pytest.approx(0.7, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "no_column"])
def test_damaged_record_fails(tmp_path, monkeypatch, damage):
    path = tmp_path / "overload.dat"
    data = record()
    if damage == "short":
        write(path, data, rows=-50)                  # stops before T_END
    elif damage == "garbled":
        write(path, data)
        text = path.read_text().splitlines()
        text[100] = text[100][:40]
        path.write_text("\n".join(text) + "\n")
    elif damage == "no_column":
        data = dict(data)
        del data["out2"]
        names = [n for n in overload.COLUMNS if n != "out2"]
        table = np.column_stack([data[n] for n in names])
        path.write_text("\n".join([" ".join(names)]
                                  + [" ".join(f"{v:.10e}" for v in r) for r in table]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_:
        overload.main()
    assert exit_.value.code not in (0, None)
