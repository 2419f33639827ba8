"""Known-answer tests of the bench measurements in scripts/measure.py."""
import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


def two_pole(gain, pole1, pole2, points=400):
    frequency = [10 ** (1 + 7 * k / points) for k in range(points + 1)]
    values = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]
    return frequency, [v.real for v in values], [v.imag for v in values]


def exact_margin(gain, pole1, pole2):
    # solve |T| = 1 by bisection on log f
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = abs(gain / ((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2)))
        low, high = (middle, high) if value > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    phase = -math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return 180 + phase, crossing


@pytest.mark.parametrize("pole2", [3e5, 1e6, 1e7])
def test_phase_margin_two_pole(pole2):
    frequency, real, imag = two_pole(1000, 100, pole2)
    pm, fc = measure.phase_margin(frequency, real, imag)
    expected_pm, expected_fc = exact_margin(1000, 100, pole2)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert fc == pytest.approx(expected_fc, rel=0.02)


def test_phase_margin_inverted_loop_fails():
    # positive feedback: the same loop with its sign turned would read about 264 degrees
    frequency, real, imag = two_pole(1000, 100, 1e6)
    measure.phase_margin(frequency, real, imag)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, [-r for r in real], [-i for i in imag])


def test_phase_margin_inverted_above_the_dominant_pole_fails():
    # swept from 0.01 Hz or from 10 Hz, above a dominant pole at 0.6 Hz, the margin is the same;
    # inverted, both fail
    def sweep(first, sign=1):
        frequency = [first * 10 ** (k / 40) for k in range(40 * 9)]
        values = [sign * 1e4 / ((1 + 1j * f / 0.6) * (1 + 1j * f / 2e6)) for f in frequency]
        return frequency, [v.real for v in values], [v.imag for v in values]
    expected_pm, expected_fc = exact_margin(1e4, 0.6, 2e6)
    for first in (0.01, 10):
        pm, fc = measure.phase_margin(*sweep(first))
        assert pm == pytest.approx(expected_pm, abs=0.5)
        assert fc == pytest.approx(expected_fc, rel=0.02)
        with pytest.raises(measure.MeasureError):
            measure.phase_margin(*sweep(first, -1))


def test_phase_margin_three_pole():
    def loop(f):
        return 1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e5) ** 2)
    frequency = [10 ** (1 + 7 * k / 400) for k in range(401)]
    values = [loop(f) for f in frequency]
    pm, fc = measure.phase_margin(frequency, [v.real for v in values], [v.imag for v in values])
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(cmath.phase(loop(low)))
    assert pm == pytest.approx(expected, abs=0.5)
    assert 15 < pm < 25


def test_phase_margin_no_crossing_fails():
    frequency, real, imag = two_pole(0.5, 100, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, real, imag)


def test_worst_picks_smallest_margin_in_both_orders():
    assert measure.worst([("a", 60.0), ("b", 47.0)], largest=False) == ("b", 47.0)
    assert measure.worst([("b", 47.0), ("a", 60.0)], largest=False) == ("b", 47.0)
    assert measure.worst([("x", -2.1), ("y", 1.5)]) == ("x", -2.1)
    assert measure.worst([("y", 1.5), ("x", -2.1)]) == ("x", -2.1)


def step_record(drop, recovery_tau=2e-6):
    time = [k * 1e-7 for k in range(1301)]
    volts = []
    for t in time:
        v = 1.2
        if 30e-6 <= t < 80e-6:
            v -= drop * math.exp(-(t - 31e-6) / recovery_tau) if t >= 31e-6 else drop * (t - 30e-6) / 1e-6
        volts.append(v)
    return time, volts


def test_undershoot_known_drop():
    time, volts = step_record(0.02)
    assert measure.undershoot(time, volts, (25e-6, 29.9e-6), 30e-6, 80e-6) == pytest.approx(0.02, rel=0.01)


def test_undershoot_empty_window_fails():
    time, volts = step_record(0.02)
    with pytest.raises(measure.MeasureError):
        measure.undershoot(time, volts, (200e-6, 210e-6), 30e-6, 80e-6)


def ramp_record(t_enter, final=1.2, start=10e-6, stop=200e-6):
    time = [k * 1e-7 for k in range(int(stop / 1e-7) + 1)]
    volts = [0.0 if t < start else min(final, final * (t - start) / (t_enter - start) * 0.99) for t in time]
    return time, volts


def test_settle_time_ramp():
    # a ramp reaching 99% of 1.2 V at 60 us enters the 2% band at about 60 * 0.98 / 0.99 us
    time, volts = ramp_record(60e-6)
    entry = 10e-6 + 50e-6 * 0.98 / 0.99
    assert measure.settle_time(time, volts, 1.2, 0.024, 10e-6) == pytest.approx(entry - 10e-6, rel=0.01)


def test_settle_time_counts_the_last_entry():
    time, volts = ramp_record(30e-6)
    volts = [v - 0.1 if 100e-6 <= t < 120e-6 else v for t, v in zip(time, volts)]
    assert measure.settle_time(time, volts, 1.2, 0.024, 10e-6) == pytest.approx(110e-6, rel=0.01)


def test_settle_time_never_leaving_the_band_fails():
    time = [k * 1e-7 for k in range(2001)]
    volts = [1.2 + 0.001 * math.sin(t * 1e6) for t in time]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, volts, 1.2, 0.024, 10e-6)
    # within the band since 50 us, and the record starts at 100 us
    time, volts = ramp_record(30e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, volts, 1.2, 0.024, 100e-6)


def test_settle_time_outside_at_end_fails():
    time, volts = ramp_record(30e-6, final=1.1)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, volts, 1.2, 0.024, 10e-6)


def test_wakeup_figures_and_early_pgood():
    time, volts = ramp_record(60e-6)
    current = [5e-3 if 20e-6 < t < 50e-6 else 1e-3 for t in time]
    current[300] = 30e-3
    pgood = [1.2 if t > 80e-6 else 0.0 for t in time]
    wake, inrush, settled = measure.wakeup_figures(time, volts, current, pgood, 1.2, 1.2, 10e-6)
    assert inrush == pytest.approx(30.0)
    assert wake == pytest.approx(49.5, rel=0.02)
    assert settled == 1
    early = [1.2 if t > 20e-6 else 0.0 for t in time]
    assert measure.wakeup_figures(time, volts, current, early, 1.2, 1.2, 10e-6)[2] == 0
    never = [0.0 for _ in time]
    assert measure.wakeup_figures(time, volts, current, never, 1.2, 1.2, 10e-6)[2] == 0


def test_run_wakeup_starts_at_the_last_printed_start(tmp_path, capsys):
    # en at 10 us, vin late at 300 us: the deck prints wake_ten twice and the later one counts
    time = [k * 1e-6 for k in range(501)]
    vout = [0.0 if t < 300e-6 else min(1.2, (t - 300e-6) / 100e-6 * 1.2) for t in time]
    current = [0.0 if t < 300e-6 else 20e-3 for t in time]
    pgood = [1.2 if t > 420e-6 else 0.0 for t in time]
    rows = [f"{t} {v} {t} {i} {t} {p}" for t, v, i, p in zip(time, vout, current, pgood)]
    (tmp_path / "wakeup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("wake_ten = 1.0e-05\nwake_ten = 3.0e-04\n")
    environment = {"SIGNOFF_VSET": "1.2", "SIGNOFF_VCORE": "1.2"}
    measure.run_wakeup(str(tmp_path), environment)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["wake_us"]) == pytest.approx(98.0, rel=0.01)
    assert float(printed["inrush_ma"]) == pytest.approx(20.0)
    assert printed["settled"] == "1"
    (tmp_path / "run.log").write_text("wake_ten = 3.0e-04\nwake_ten = 1.0e-05\n")
    measure.run_wakeup(str(tmp_path), environment)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["wake_us"]) == pytest.approx(388.0, rel=0.01)


def test_read_columns_rejects_garbled(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 1 0 2\n1e-6 1.1 1e-6 2.2\n")
    assert measure.read_columns(str(good), 4)[1] == [1e-6, 1.1, 1e-6, 2.2]
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2\n1e-6 1.1 1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(short), 4)
    text = tmp_path / "text.dat"
    text.write_text("0 1 0 2\n1e-6 nan 1e-6 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(text), 4)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "missing.dat"), 4)


def test_command_fails_without_files(tmp_path):
    assert measure.main(["loop", "--dir", str(tmp_path)]) == 1
    assert measure.main(["loadstep", "--dir", str(tmp_path)]) == 1
    assert measure.main(["wakeup", "--dir", str(tmp_path)]) == 1


def accuracy_log(tmp_path, lines):
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return str(tmp_path)


def accuracy_lines(special=None):
    lines = []
    for setting in measure.ACCURACY_SETTINGS:
        for side, value in (("max", 0.3), ("min", -0.2)):
            if special and (setting, side) == special[0]:
                value = special[1]
            lines.append(f"error_{side}_pct_{setting} = {value}")
    return lines


def test_accuracy_picks_largest_error_in_both_orders(tmp_path, capsys):
    lines = accuracy_lines((("1.1", "min"), -1.7))
    measure.run_accuracy(accuracy_log(tmp_path, lines))
    assert capsys.readouterr().out.split("\n")[0] == "error_pct = 1.7"
    measure.run_accuracy(accuracy_log(tmp_path, list(reversed(lines))))
    assert capsys.readouterr().out.split("\n")[0] == "error_pct = 1.7"
    lines = accuracy_lines((("1.2", "max"), 2.6))
    measure.run_accuracy(accuracy_log(tmp_path, lines))
    assert capsys.readouterr().out.split("\n")[0] == "error_pct = 2.6"


def test_accuracy_fails_on_missing_point_garble_or_transient_op(tmp_path):
    lines = accuracy_lines()
    with pytest.raises(measure.MeasureError):
        measure.run_accuracy(accuracy_log(tmp_path, lines[:-1]))
    with pytest.raises(measure.MeasureError):
        measure.run_accuracy(accuracy_log(tmp_path, lines[:-1] + ["error_min_pct_1.2 = x1"]))
    with pytest.raises(measure.MeasureError):
        measure.run_accuracy(accuracy_log(tmp_path, ["Note: Transient op started"] + lines))


def loop_folder(tmp_path, log_lines, poles=(("10u", 3e5), ("10m", 1e7))):
    for path in tmp_path.glob("loop_*.dat"):
        path.unlink()
    poles = dict(poles)
    for name in measure.LOOP_LOADS:
        pole2 = poles.get(name, 3e6)
        frequency, real, imag = two_pole(1000, 100, pole2)
        rows = [f"{f} {r} {f} {i}" for f, r, i in zip(frequency, real, imag)]
        (tmp_path / f"loop_{name}.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("\n".join(log_lines) + "\n")
    return str(tmp_path)


def test_loop_prints_worst_margin_and_refuses_transient_op(tmp_path, capsys):
    measure.run_loop(loop_folder(tmp_path, ["No. of Data Rows : 281"]))
    printed = capsys.readouterr().out
    expected, _ = exact_margin(1000, 100, 3e5)
    worst = float(printed.split("pm_deg = ")[1].split()[0])
    assert worst == pytest.approx(expected, abs=0.5)
    # the worse loop in the other file, so the pick does not follow the file order
    measure.run_loop(loop_folder(tmp_path, ["No. of Data Rows : 281"], (("10u", 1e7), ("10m", 3e5))))
    printed = capsys.readouterr().out
    assert float(printed.split("pm_deg = ")[1].split()[0]) == pytest.approx(expected, abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.run_loop(loop_folder(tmp_path, ["Note: Transient op started", "No. of Data Rows : 281"]))


def test_loop_fails_on_missing_extra_or_inverted_file(tmp_path):
    folder = loop_folder(tmp_path, ["No. of Data Rows : 281"])
    measure.run_loop(folder)
    (tmp_path / "loop_3.2m.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.run_loop(folder)
    folder = loop_folder(tmp_path, ["No. of Data Rows : 281"])
    (tmp_path / "loop_20m.dat").write_text((tmp_path / "loop_10m.dat").read_text())
    with pytest.raises(measure.MeasureError):
        measure.run_loop(folder)
    folder = loop_folder(tmp_path, ["No. of Data Rows : 281"])
    rows = [line.split() for line in (tmp_path / "loop_1m.dat").read_text().split("\n") if line]
    inverted = [f"{f} {-float(r)} {f} {-float(i)}" for f, r, _, i in rows]
    (tmp_path / "loop_1m.dat").write_text("\n".join(inverted) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.run_loop(folder)


def test_loop_refuses_a_record_that_starts_above_its_dominant_pole(tmp_path):
    folder = loop_folder(tmp_path, ["No. of Data Rows : 281"])
    frequency, real, imag = two_pole(1000, 0.5, 1e6)
    rows = [f"{f} {r} {f} {i}" for f, r, i in zip(frequency, real, imag)]
    (tmp_path / "loop_10u.dat").write_text("\n".join(rows) + "\n")
    measure.phase_margin(frequency, real, imag)
    with pytest.raises(measure.MeasureError):
        measure.run_loop(folder)


def test_loop_names_every_load(tmp_path, capsys):
    measure.run_loop(loop_folder(tmp_path, ["No. of Data Rows : 281"]))
    printed = capsys.readouterr().out
    for name in ("10u", "32u", "100u", "320u", "1m", "3p2m", "10m"):
        assert f"pm_{name} = " in printed


CASES = os.path.join(os.path.dirname(__file__), "cases")


def pgood_folder(tmp_path, case):
    with open(os.path.join(CASES, case)) as handle:
        (tmp_path / "run.log").write_text(handle.read())
    return str(tmp_path)


def test_pgood_refuses_the_transient_fall_back(tmp_path):
    # a tt run of the dc sweep, and one whose first point fell back to a transient operating point
    measure.run_pgood(pgood_folder(tmp_path, "pgood_clean.log"))
    assert measure.main(["pgood", "--dir", pgood_folder(tmp_path, "pgood_clean.log")]) == 0
    with pytest.raises(measure.MeasureError):
        measure.run_pgood(pgood_folder(tmp_path, "pgood_transient_op.log"))
    assert measure.main(["pgood", "--dir", pgood_folder(tmp_path, "pgood_transient_op.log")]) == 1
    assert measure.main(["pgood", "--dir", str(tmp_path / "missing")]) == 1


def test_softcap_refuses_the_transient_fall_back(tmp_path):
    measure.run_softcap(pgood_folder(tmp_path, "pgood_clean.log"))
    with pytest.raises(measure.MeasureError):
        measure.run_softcap(pgood_folder(tmp_path, "pgood_transient_op.log"))
    assert measure.main(["softcap", "--dir", str(tmp_path / "missing")]) == 1
