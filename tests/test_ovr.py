"""benches/ovr.py (the ovr bench's post script) on synthetic records in the deck's files."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from signals import spice_time

SPEC = importlib.util.spec_from_file_location(
    "ovr", Path(__file__).resolve().parent.parent / "benches" / "ovr.py")
ovr = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ovr)

VDD = 1.8
VREF = 7 / 18 * VDD
T_END = 10.5e-3
EDGE = 20e-9
TRAN = ["time", "vout", "vref", "vraw", "vovr", "vinp", "vrr", "vgc1", "vpd", "vrs1", "iovr", "ivr"]
RESTORES = (7.85e-3, 8.75e-3, 9.65e-3)
JUMPS = (0.297, -0.297, 1.188)         # INP - VREF at each electrode step (switch open)
TRIPS = {"hi": 0.390, "hi_back": 0.385, "lo": -0.405, "lo_back": -0.400}


def pwl(t, points):
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def out_points():
    """OUT as the deck's source drives it (without the sine)."""
    k = VREF
    return [(0, k), (1.1e-3, k), (1.11e-3, 0.56 * VDD), (2.11e-3, 0.66 * VDD),
            (3.11e-3, 0.56 * VDD), (3.12e-3, k), (3.13e-3, 0.22 * VDD), (4.13e-3, 0.12 * VDD),
            (5.13e-3, 0.22 * VDD), (5.14e-3, k), (5.3e-3, k), (5.301e-3, 11 / 18 * VDD + 0.05),
            (5.35e-3, 11 / 18 * VDD + 0.05), (5.351e-3, k), (5.4e-3, k),
            (5.401e-3, 3 / 18 * VDD - 0.05), (5.45e-3, 3 / 18 * VDD - 0.05), (5.451e-3, k),
            (5.5e-3, k), (5.501e-3, VDD - 0.45), (5.55e-3, VDD - 0.45), (5.551e-3, k),
            (5.6e-3, k), (5.601e-3, 0.0), (5.65e-3, 0.0), (5.651e-3, k), (T_END, k)]


def when(points, level, t0, t1):
    """The time in [t0, t1] where the piecewise-linear points pass level."""
    for (ta, ya), (tb, yb) in zip(points, points[1:]):
        if t0 <= ta and tb <= t1 and ya != yb and min(ya, yb) <= level <= max(ya, yb):
            return ta + (level - ya) / (yb - ya) * (tb - ta)
    raise AssertionError(f"no passage of {level} in [{t0}, {t1}]")


def flag(rises, falls):
    """Points of ovr: 1.8 V from each of rises to the next fall, 20 ns edges centred on each."""
    edges = sorted([(r, 1.8) for r in rises] + [(f, 0.0) for f in falls])
    points, level = [(0.0, 0.0)], 0.0
    for at, to in edges:
        points += [(at - EDGE / 2, level), (at + EDGE / 2, to)]
        level = to
    return points + [(T_END, level)]


def tran(trips=TRIPS, glitches=(), delays=(0.3e-6, 0.5e-6), offsets=(1e-3, -3e-3, 2e-3),
         taus=(20e-6, 20e-6, 30e-6), lo_flag=True):
    """{column: array} of ovr_tran.dat: ovr rises where OUT - VREF passes trips['hi'] and
    trips['lo'] (not the latter without lo_flag) and falls at the _back ones, rises delays after
    the 50 mV steps' ends, holds 1.8 V over the rails, and pulses 1 us at each of glitches; INP
    is 1 mV under VREF in the wake, and INP - VREF jumps at each electrode step and decays with
    taus from each restore; RR is 2 mV in power-down and VREF + offsets[k] through each restore;
    gt_ovr draws 5 nA in power-down and 2 uA awake."""
    o = out_points()
    rises = [when(o, VREF + trips["hi"], *ovr.HI_UP), ovr.STEP_HI + delays[0],
             ovr.STEP_LO + delays[1], 5.5007e-3, 5.6007e-3] + list(glitches)
    falls = [when(o, VREF + trips["hi_back"], *ovr.HI_DOWN), 5.352e-3, 5.452e-3, 5.552e-3,
             5.652e-3] + [g + 1e-6 for g in glitches]
    if lo_flag:
        rises.append(when(o, VREF + trips["lo"], *ovr.LO_DOWN))
        falls.append(when(o, VREF + trips["lo_back"], *ovr.LO_UP))
    f = flag(rises, falls)
    pd = [(0, VDD), (0.1e-3, VDD), (0.10002e-3, 0.0), (T_END, 0.0)]
    steps = [(7.8e-3, 8.7e-3), (8.7e-3, 9.6e-3), (9.6e-3, T_END)]
    rr = [(0, 0.5e-3), (7.8e-3 - 1e-7, 0.5e-3), (7.8e-3, offsets[0]), (8.7e-3 - 1e-7, offsets[0]),
          (8.7e-3, offsets[1]), (9.6e-3 - 1e-7, offsets[1]), (9.6e-3, offsets[2]),
          (T_END, offsets[2])]
    corners = [p[0] for sig in (o, f, pd, rr) for p in sig] + [s for s, _ in steps] + list(RESTORES)
    t = np.union1d(spice_time(0.0, T_END, 2e-6), corners)
    vref = pwl(t, [(0, 0), (0.1e-3, 0), (0.5e-3, VREF), (T_END, VREF)])
    sine = np.where((t > 5.7e-3) & (t < 7.7e-3), 0.3 * np.sin(2 * np.pi * 1e3 * (t - 5.7e-3)), 0)
    inp_err = np.where(t < 1e-3, -1e-3, 0.0)     # 1 mV behind VREF in the wake
    for (s, _), t0, jump, tau in zip(steps, RESTORES, JUMPS, taus):
        inp_err += np.where(t >= s, jump * np.exp(-np.clip(t - t0, 0, None) / tau), 0.0)
    rs = [(0, 0)] + [p for t0 in RESTORES for p in ((t0, 0), (t0 + 2e-8, VDD), (t0 + 244e-6, VDD),
                                                     (t0 + 244.02e-6, 0))] + [(T_END, 0)]
    off = t < 0.1e-3
    return {
        "time": t, "vout": pwl(t, o) + sine, "vref": vref, "vraw": np.full_like(t, 0.9),
        "vovr": pwl(t, f), "vinp": np.where(off, 0.0, vref + inp_err),
        "vrr": np.where(off, 2e-3, vref + pwl(t, rr)), "vgc1": np.zeros_like(t),
        "vpd": pwl(t, pd), "vrs1": pwl(t, rs), "iovr": np.where(off, 5e-9, 2e-6),
        "ivr": np.zeros_like(t),
    }


F = np.logspace(0, 8, 321)      # the deck's ac dec 40 1 100meg


def two_pole(p2, a0=1e4, p1=100.0):
    s = 2j * np.pi * F
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_pm(p2, a0=1e4, p1=100.0):
    # |T| = 1: x = f^2 solves x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    f = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(f / p1) + np.arctan(f / p2))


def write(path, data, names, rows=None):
    table = np.column_stack([data[n] for n in names])[:rows]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def loop_file(path, p2, rows=None):
    t = two_pole(p2)
    write(path, {"frequency": F, "t_re": t.real, "t_im": t.imag}, ["frequency", "t_re", "t_im"],
          rows)


def bench(folder, monkeypatch, p2=(1e6, 0.5e6), **kw):
    """Writes the deck's three files into folder and points main() at it."""
    write(folder / "ovr_tran.dat", tran(**kw), TRAN)
    loop_file(folder / "ovr_loop_closed.dat", p2[0])
    loop_file(folder / "ovr_loop_open.dat", p2[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return folder


def run(capsys):
    ovr.main()
    lines = capsys.readouterr().out.splitlines()
    return dict((k, float(v)) for k, v in (line.split(" = ") for line in lines if " = " in line))


def test_known_edges(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch)
    f = run(capsys)
    assert f["ovr_hi_mv"] == pytest.approx(390.0, abs=0.01)
    assert f["ovr_lo_mv"] == pytest.approx(-405.0, abs=0.01)
    assert f["ovr_hys_hi_mv"] == pytest.approx(5.0, abs=0.01)
    assert f["ovr_hys_lo_mv"] == pytest.approx(5.0, abs=0.01)
    assert f["ovr_edge_mv"] == pytest.approx(400.0, abs=0.05)
    assert f["ovr_edge_err_mv"] == pytest.approx(15.0, abs=0.01)     # hi_back, 385 mV


@pytest.mark.parametrize("trips, worst", [
    ({"hi": 0.420, "hi_back": 0.415, "lo": -0.395, "lo_back": -0.390}, 20.0),   # hi, outside
    ({"hi": 0.400, "hi_back": 0.395, "lo": -0.425, "lo_back": -0.410}, 25.0),   # lo, outside
    ({"hi": 0.400, "hi_back": 0.398, "lo": -0.401, "lo_back": -0.378}, 22.0)])  # lo_back, inside
def test_worst_edge_wins(tmp_path, monkeypatch, capsys, trips, worst):
    bench(tmp_path, monkeypatch, trips=trips)
    assert run(capsys)["ovr_edge_err_mv"] == pytest.approx(worst, abs=0.01)


def test_edge_on_the_wrong_side_fails(tmp_path, monkeypatch):
    # ovr does not rise in the lo sweep (as with the lo edge above VREF)
    bench(tmp_path, monkeypatch, lo_flag=False)
    with pytest.raises(SystemExit, match="0 crossings of ovr in the lo sweep"):
        ovr.main()


def test_inverted_flag_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch)
    data = tran()
    data["vovr"] = VDD - data["vovr"]
    write(tmp_path / "ovr_tran.dat", data, TRAN)
    with pytest.raises(SystemExit, match="crossings of ovr in the hi sweep"):
        ovr.main()


def test_response_current_and_wake(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, delays=(0.3e-6, 1.2e-6))
    f = run(capsys)
    assert f["t_ovr_hi_us"] == pytest.approx(0.30, abs=0.005)
    assert f["t_ovr_lo_us"] == pytest.approx(1.20, abs=0.005)
    assert f["ovr_rail_caught"] == 1
    assert f["i_ovr_pd_na"] == pytest.approx(5.0, abs=1e-4)
    assert f["i_ovr_na"] == pytest.approx(2000.0, abs=0.01)
    assert f["wake_err_mv"] == pytest.approx(1.0, abs=1e-3)
    assert f["rr_off_max_mv"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("glitches, count", [((), 0), ((6.0e-3,), 1), ((1.08e-3, 6.0e-3), 2)])
def test_glitches_inside_the_window_counted(tmp_path, monkeypatch, capsys, glitches, count):
    # at 6.0 ms OUT - VREF is 0.3 V sin(0.6 pi) = 285 mV, at 1.08 ms 0: both inside by over 20 mV;
    # the trips (390 mV and more) and the steps past the edges are not glitches
    bench(tmp_path, monkeypatch, glitches=glitches)
    f = run(capsys)
    assert f["ovr_glitches"] == count
    assert f["ovr_6mvpp_max_v"] == pytest.approx(1.8 if 6.0e-3 in glitches else 0.0, abs=1e-4)
    assert f["out_6mvpp_margin_mv"] == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("offsets", [(3e-3, 1e-3, -2e-3), (1e-3, -2e-3, -3e-3),
                                     (-1e-3, 3e-3, 2e-3)])
def test_worst_follower_offset(tmp_path, monkeypatch, capsys, offsets):
    bench(tmp_path, monkeypatch, offsets=offsets)
    assert run(capsys)["rr_err_mv"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("taus, worst", [((20e-6, 20e-6, 30e-6), 2), ((40e-6, 20e-6, 10e-6), 0)])
def test_follower_settling(tmp_path, monkeypatch, capsys, taus, worst):
    # the first sample after the last one 10 mV or more off: within one step (at most 3.6 us) of
    # the exponential's exact time
    bench(tmp_path, monkeypatch, taus=taus)
    f = run(capsys)
    exact = [1e6 * tau * np.log(abs(j) / 10e-3) for tau, j in zip(taus, JUMPS)]
    for name, e in zip(("p300", "m300", "leadon"), exact):
        assert f[f"rr_settle_{name}_us"] == pytest.approx(e + 1.8, abs=1.9)
    assert f["rr_settle_us"] == pytest.approx(exact[worst] + 1.8, abs=1.9)


@pytest.mark.parametrize("p2", [(1e6, 0.5e6), (0.5e6, 1e6)])
def test_loop_margins_least_of_both(tmp_path, monkeypatch, capsys, p2):
    bench(tmp_path, monkeypatch, p2=p2)
    f = run(capsys)
    assert f["pm_rr_closed_deg"] == pytest.approx(exact_pm(p2[0]), abs=0.3)
    assert f["pm_rr_open_deg"] == pytest.approx(exact_pm(p2[1]), abs=0.3)
    assert f["pm_rr_deg"] == pytest.approx(exact_pm(0.5e6), abs=0.3)


def test_no_supply_voltage_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(KeyError):
        ovr.main()


@pytest.mark.parametrize("damage", ["tran_missing", "tran_short", "tran_garbled", "loop_missing",
                                    "loop_short", "no_column"])
def test_damaged_files_fail(tmp_path, monkeypatch, damage):
    bench(tmp_path, monkeypatch)
    tran_path = tmp_path / "ovr_tran.dat"
    if damage == "tran_missing":
        tran_path.unlink()
    elif damage == "tran_short":
        write(tran_path, tran(), TRAN, rows=-50)     # stops before 10.5 ms
    elif damage == "tran_garbled":
        text = tran_path.read_text().splitlines()
        text[100] = text[100][:40]
        tran_path.write_text("\n".join(text) + "\n")
    elif damage == "loop_missing":
        (tmp_path / "ovr_loop_open.dat").unlink()
    elif damage == "loop_short":
        loop_file(tmp_path / "ovr_loop_closed.dat", 1e6, rows=-10)   # stops before 100 MHz
    elif damage == "no_column":
        write(tran_path, tran(), [n for n in TRAN if n != "ivr"])
    # main() does not catch these: uncaught, they end the script with exit status 1
    with pytest.raises(KeyError if damage == "no_column" else ovr.wavefile.WaveError):
        ovr.main()
