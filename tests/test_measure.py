"""Tests of the waveform measurements."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from baogainstage import measure
from baogainstage.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def columns_of(path):
    waveform = read_wrdata(path)
    return {name: waveform.column(name).copy() for name in waveform.names}


def grid(stop, step, *breaks):
    """Uneven time steps around step, with the breakpoints added."""
    count = int(stop / step) + 2
    steps = step * (1 + 0.4 * np.sin(np.arange(count) * 1.7))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < stop]
    return np.unique(np.concatenate((times, [stop], breaks)))


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# step_g2

RISE_50 = 100.5e-9
FALL_50 = 600.5e-9


def step_input(time):
    return (ramp(time, 100e-9, 101e-9, 0.1, 0.35)
            - ramp(time, 600e-9, 601e-9, 0.0, 0.25))


def exponential_step(tmp_path, rise_tau, fall_tau):
    time = grid(1100e-9, 0.2e-9, RISE_50, FALL_50)
    rise = np.where(time > RISE_50, 1 - np.exp(-(time - RISE_50) / rise_tau), 0)
    fall = np.where(time > FALL_50, 1 - np.exp(-(time - FALL_50) / fall_tau), 0)
    out = 0.2 + 0.5 * (rise - fall)
    return write(tmp_path / "step.txt", {"time": time, "v(inp)": step_input(time), "v(out)": out})


def overshoot_step(tmp_path, rise, fall):
    """Linear edges at (slope V/s, overshoot V), recovering at 5 V/us."""
    recovery = 5e6
    rise_peak = RISE_50 + (0.5 + rise[1]) / rise[0]
    fall_peak = FALL_50 + (0.5 + fall[1]) / fall[0]
    knots = [0, RISE_50, rise_peak, rise_peak + rise[1] / recovery,
             FALL_50, fall_peak, fall_peak + fall[1] / recovery, 1100e-9]
    levels = [0.2, 0.2, 0.7 + rise[1], 0.7, 0.7, 0.2 - fall[1], 0.2, 0.2]
    time = grid(1100e-9, 0.2e-9, *knots)
    out = np.interp(time, knots, levels)
    return write(tmp_path / "step.txt", {"time": time, "inp": step_input(time), "out": out})


@pytest.mark.parametrize("rise_tau, fall_tau", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_step_exponential_takes_the_slower_edge(tmp_path, rise_tau, fall_tau):
    figures = measure.measure_step(exponential_step(tmp_path, rise_tau, fall_tau))
    slow = max(rise_tau, fall_tau)
    assert figures["settle_ns"] == pytest.approx(slow * math.log(0.5 / 1e-3) * 1e9, rel=5e-3)
    assert figures["slew_vus"] == pytest.approx(0.25 / slow * 1e-6, rel=5e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [((50e6, 0.05), (20e6, 0.03)),
                                        ((20e6, 0.03), (50e6, 0.05))])
def test_step_linear_edges_take_the_worse_of_each(tmp_path, rise, fall):
    figures = measure.measure_step(overshoot_step(tmp_path, rise, fall))

    def settle(slope, overshoot):
        return (0.5 + overshoot) / slope + (overshoot - 1e-3) / 5e6

    assert figures["settle_ns"] == pytest.approx(max(settle(*rise), settle(*fall)) * 1e9, rel=1e-3)
    assert figures["slew_vus"] == pytest.approx(20, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(10, rel=1e-3)


def test_step_from_ngspice():
    figures = measure.measure_step(CASES / "step_rc.txt")

    # expect a 1 ns input ramp into a 10 ns pole, timed from the ramp's midpoint
    settle = 10 * math.log(0.5 * 10 * (math.exp(0.1) - 1) / 1e-3) - 0.5
    assert figures["settle_ns"] == pytest.approx(settle, rel=2e-3)
    assert figures["slew_vus"] == pytest.approx(25, rel=5e-3)


def test_step_needs_two_input_edges(tmp_path):
    time = grid(1500e-9, 1e-9)
    inp = step_input(time) + ramp(time, 1000e-9, 1001e-9, 0, 0.25)
    path = write(tmp_path / "step.txt", {"time": time, "inp": inp, "out": 2 * inp})
    with pytest.raises(WaveformError, match="3 edges"):
        measure.measure_step(path)


def test_step_needs_a_moving_output(tmp_path):
    time = grid(1100e-9, 1e-9)
    path = write(tmp_path / "step.txt",
                 {"time": time, "inp": step_input(time), "out": np.full(time.size, 0.2)})
    with pytest.raises(WaveformError, match="does not move"):
        measure.measure_step(path)


# gain_g8

def test_gain_from_ngspice():
    figures = measure.measure_gain(CASES / "gain_7p9.txt", 8)
    assert figures["error_pct"] == pytest.approx(1.25, rel=1e-6)
    assert figures["vos_mv"] == pytest.approx(2.0, rel=1e-6)


def test_gain_uses_the_end_points_and_keeps_the_sign(tmp_path):
    inp = np.array([0.15, 0.1, 0.05, 0.0375])
    out = 8.2 * (inp - 0.003)
    out[1] += 0.05
    path = write(tmp_path / "gain.txt", {"v-sweep": inp, "inp": inp, "out": out})
    figures = measure.measure_gain(path, 8)
    assert figures["error_pct"] == pytest.approx(2.5, rel=1e-6)
    assert figures["vos_mv"] == pytest.approx(-3.0, rel=1e-6)


@pytest.mark.parametrize("inputs", [[0.1], [0.1, 0.1]])
def test_gain_needs_two_inputs(tmp_path, inputs):
    inp = np.array(inputs)
    path = write(tmp_path / "gain.txt", {"v-sweep": inp, "inp": inp, "out": 8 * inp})
    with pytest.raises(WaveformError, match="fewer than 2 distinct inputs"):
        measure.measure_gain(path, 8)


# function

FUNCTION_LEVELS = {(0, 0): (0.3, 0.9), (0, 1): (0.15, 0.45),
                   (1, 0): (0.075, 0.225), (1, 1): (0.0375, 0.15)}


def function_record(tmp_path, slopes, levels=FUNCTION_LEVELS):
    """Each code holds two input levels for 2 us each, then pd is asserted for 1 us."""
    segments = []
    start = 0.0
    for code, pair in levels.items():
        for level in pair:
            segments.append((start, code, 0, level))
            start += 2e-6
        segments.append((start, code, 1, pair[-1]))
        start += 1e-6
    time = grid(start, 5e-9, *[segment[0] for segment in segments])

    g1 = np.zeros(time.size)
    g0 = np.zeros(time.size)
    pd = np.zeros(time.size)
    inp = np.zeros(time.size)
    out = np.zeros(time.size)
    previous = 0.0
    for begin, (bit1, bit0), asserted, level in segments:
        here = time >= begin
        g1[here], g0[here], pd[here], inp[here] = 1.8 * bit1, 1.8 * bit0, 1.8 * asserted, level

        # settle out within 50 ns, and let it float to 0 V while pd is asserted
        target = 0.0 if asserted else slopes[(bit1, bit0)] * level + 0.005
        out[here] = target + (previous - target) * np.exp(-(time[here] - begin) / 50e-9)
        previous = target
    return write(tmp_path / "function.txt",
                 {"time": time, "g1": g1, "g0": g0, "pd": pd, "inp": inp, "out": out})


def test_function_reports_each_gain_and_the_worst(tmp_path):
    slopes = {(0, 0): 1.0, (0, 1): 2.02, (1, 0): 3.9, (1, 1): 7.9}
    figures = measure.measure_function(function_record(tmp_path, slopes))
    assert figures["error_g1_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["error_g2_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["error_g4_pct"] == pytest.approx(2.5, rel=1e-4)
    assert figures["error_g8_pct"] == pytest.approx(1.25, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(2.5, rel=1e-4)
    assert figures["gain_g4"] == pytest.approx(3.9, rel=1e-4)
    assert figures["gain_g8"] == pytest.approx(7.9, rel=1e-4)


def test_function_ignores_an_input_kick_at_a_code_change(tmp_path):
    slopes = {(0, 0): 1.0, (0, 1): 2.0, (1, 0): 4.0, (1, 1): 8.0}
    path = function_record(tmp_path, slopes)
    waveform = columns_of(path)
    time, inp = waveform["time"], waveform["inp"]

    # dip inp 50 mV for 10 ns where code 11 starts, below its lower level
    code_11 = np.flatnonzero((waveform["g1"] > 0.9) & (waveform["g0"] > 0.9))[0]
    kick = (time >= time[code_11]) & (time < time[code_11] + 10e-9)
    inp[kick] -= 0.05
    write(path, waveform)
    figures = measure.measure_function(path)
    assert figures["error_g8_pct"] == pytest.approx(0, abs=1e-3)


def test_function_needs_two_levels_per_code(tmp_path):
    levels = dict(FUNCTION_LEVELS)
    levels[(1, 1)] = (0.15, 0.15)
    slopes = {(0, 0): 1, (0, 1): 2, (1, 0): 4, (1, 1): 8}
    with pytest.raises(WaveformError, match="code 11 .gain 8. lacks two distinct input levels"):
        measure.measure_function(function_record(tmp_path, slopes, levels))


# startup

R_B = 13.4e3


def startup_record(path, ramp_time, core_start, core_tau, core_final, kick, stop, resistance=R_B):
    """R_B's terminals for a core current that rises from core_start; the
    replica's resistance column starts low, as ngspice writes it at t = 0."""
    time = grid(stop, 10e-9, 1e-6, 1e-6 + ramp_time, core_start)
    vdd = ramp(time, 1e-6, 1e-6 + ramp_time, 0, 1.8)
    running = np.clip(time - core_start, 0, None)
    icore = core_final * (1 - np.exp(-running / core_tau))
    rb = np.full(time.size, resistance)
    rb[0] = 0.45 * resistance
    ikick = kick + 2e-6 * np.exp(-running / 0.1e-6)
    return write(path, {"time": time, "vdd": vdd, "rs": vdd - icore * resistance, "rb": rb,
                        "ikick": ikick})


def fast_ramp(tmp_path, core_final=10e-6, kick=0.02e-6):
    return startup_record(tmp_path / "fast.txt", 0.1e-6, 1.1e-6, 0.2e-6, core_final, kick, 10e-6)


def slow_ramp(tmp_path, core_start=5e-6, core_final=10e-6, kick=-0.05e-6):
    return startup_record(tmp_path / "slow.txt", 20e-6, core_start, 0.5e-6, core_final,
                          kick, 40e-6)


FAST_START_US = 1.1 + 0.2 * math.log(20) - 1.095


def test_startup_from_ngspice():
    waveform = read_wrdata(CASES / "startup_rc.txt")
    assert measure.core_current(waveform)[-1] == pytest.approx(10e-6, rel=1e-6)

    case = str(CASES / "startup_rc.txt")
    figures = measure.measure_startup([case, case])
    assert figures["start_us"] == pytest.approx(1.2 + 0.2 * math.log(20) - 1.095, abs=2e-3)
    assert figures["kick_ua"] == pytest.approx(0.03, rel=1e-6)


def test_startup_core_current_from_the_final_resistance(tmp_path):
    waveform = read_wrdata(fast_ramp(tmp_path, core_final=12e-6))
    current = measure.core_current(waveform)
    assert current[-1] == pytest.approx(12e-6, rel=1e-6)
    assert current[0] == pytest.approx(0, abs=1e-12)


def test_startup_settled_before_the_ramp_ends_is_zero(tmp_path):
    figures = measure.measure_startup([fast_ramp(tmp_path), slow_ramp(tmp_path)])
    assert figures["start_fast_us"] == pytest.approx(FAST_START_US, abs=2e-3)
    assert figures["start_slow_us"] == 0
    assert figures["start_us"] == pytest.approx(FAST_START_US, abs=2e-3)
    assert figures["kick_ua"] == pytest.approx(0.05, rel=1e-3)


def test_startup_settled_after_the_ramp_gives_its_time(tmp_path):
    slow = slow_ramp(tmp_path, core_start=21e-6)
    figures = measure.measure_startup([fast_ramp(tmp_path), slow])
    start = 21 + 0.5 * math.log(20) - 20
    assert figures["start_slow_us"] == pytest.approx(start, abs=2e-3)
    assert figures["start_us"] == pytest.approx(start, abs=2e-3)

    # check that the figures follow the file order
    swapped = measure.measure_startup([slow, fast_ramp(tmp_path)])
    assert swapped["start_fast_us"] == pytest.approx(start, abs=2e-3)
    assert swapped["start_slow_us"] == pytest.approx(FAST_START_US, abs=2e-3)


@pytest.mark.parametrize("fast_kick, slow_kick", [(0.08e-6, -0.03e-6), (0.03e-6, -0.08e-6)])
def test_startup_kick_takes_the_larger_branch_current(tmp_path, fast_kick, slow_kick):
    figures = measure.measure_startup([fast_ramp(tmp_path, kick=fast_kick),
                                       slow_ramp(tmp_path, kick=slow_kick)])
    assert figures["kick_ua"] == pytest.approx(0.08, rel=1e-3)


@pytest.mark.parametrize("core_final", [5.5e-6, 19e-6])
def test_startup_core_inside_the_range_gives_its_time(tmp_path, core_final):
    figures = measure.measure_startup([fast_ramp(tmp_path, core_final=core_final),
                                       slow_ramp(tmp_path)])
    assert figures["start_fast_us"] == pytest.approx(FAST_START_US, abs=2e-3)


@pytest.mark.parametrize("core_final", [2e-12, 4.5e-6, 21e-6, -10e-6])
def test_startup_dead_core_gives_the_window(tmp_path, core_final):
    figures = measure.measure_startup([fast_ramp(tmp_path),
                                       slow_ramp(tmp_path, core_final=core_final)])
    assert figures["start_slow_us"] == pytest.approx(40 - 20, abs=1e-6)
    assert figures["start_us"] == pytest.approx(20, abs=1e-6)

    figures = measure.measure_startup([fast_ramp(tmp_path, core_final=core_final),
                                       slow_ramp(tmp_path)])
    assert figures["start_fast_us"] == pytest.approx(10 - 1.095, abs=1e-6)


def test_startup_needs_both_ramps(tmp_path):
    with pytest.raises(WaveformError, match="two files"):
        measure.measure_startup([fast_ramp(tmp_path)])


@pytest.mark.parametrize("resistance", [0.0, -13.4e3])
def test_startup_needs_a_positive_resistance(tmp_path, resistance):
    fast = startup_record(tmp_path / "fast.txt", 0.1e-6, 1.1e-6, 0.2e-6, 10e-6, 0.02e-6, 10e-6,
                          resistance=resistance)
    with pytest.raises(WaveformError, match="final R_B is"):
        measure.measure_startup([fast, slow_ramp(tmp_path)])


@pytest.mark.parametrize("name, message", [
    ("bad_startup_icore.txt", "no column 'rs'"),
    ("bad_token.txt", "non-numeric token"),
    ("bad_missing.txt", "no such file"),
])
def test_startup_refuses_a_bad_record(name, message, capsys):
    case = str(CASES / "startup_rc.txt")
    assert measure.main(["startup", case, str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and message in captured.err


# wakeup

def wakeup_record(path, wakes, asleep=5e-6, stop=25e-6):
    """The record starts active at inp 0.15 V (out 1.2 V). Each wake is
    (pd rise, pd fall, held out, droop V/s, tau, settled out, inp)."""
    breaks = [edge + offset for wake in wakes for edge in wake[:2] for offset in (0, 5e-9, 10e-9)]
    time = grid(stop, 5e-9, *breaks)
    pd = np.zeros(time.size)
    inp = np.full(time.size, 0.15)
    out = np.full(time.size, 1.2)
    for rise, fall, held, droop, tau, settled, level in wakes:
        pd += ramp(time, rise, rise + 10e-9, 0, 1.8) - ramp(time, fall, fall + 10e-9, 0, 1.8)
        inp[time >= rise + 1e-6] = level

        # hold the bench's precharge level with a known droop, then settle
        sleep, wake = rise + 5e-9, fall + 5e-9
        holding = (time >= sleep) & (time < wake)
        out[holding] = held + droop * (time[holding] - sleep)
        start = held + droop * (wake - sleep)
        active = time >= wake
        out[active] = settled + (start - settled) * np.exp(-(time[active] - wake) / tau)
    return write(path, {"time": time, "pd": pd, "inp": inp, "out": out})


def settle_us(start, reference, tau):
    return tau * math.log(abs(start - reference) / (0.01 * reference)) * 1e6


@pytest.mark.parametrize("taus, droops", [((0.1e-6, 0.3e-6), (-2e3, 5e3)),
                                          ((0.3e-6, 0.1e-6), (5e3, -2e3))])
def test_wakeup_takes_the_worse_wakeup(tmp_path, taus, droops):
    wakes = [(5e-6, 10e-6, 1.0, droops[0], taus[0], 1.2, 0.15),
             (15e-6, 20e-6, 1.35, droops[1], taus[1], 1.2, 0.15)]
    figures = measure.measure_wakeup([wakeup_record(tmp_path / "wakeup.txt", wakes)])
    expected = [settle_us(held + droop * 5e-6, 1.2, tau)
                for (_, _, held, droop, tau, _, _) in wakes]
    assert figures["settle_1_us"] == pytest.approx(expected[0], abs=2e-3)
    assert figures["settle_2_us"] == pytest.approx(expected[1], abs=2e-3)
    assert figures["settle_us"] == pytest.approx(max(expected), abs=2e-3)
    assert figures["hold_droop_mv"] == pytest.approx(5.0, rel=1e-3)


def test_wakeup_short_of_its_reference_gives_the_window(tmp_path):
    wakes = [(5e-6, 10e-6, 1.0, 0, 0.1e-6, 1.18, 0.15),
             (15e-6, 20e-6, 1.2, 0, 0.1e-6, 1.2, 0.15)]
    figures = measure.measure_wakeup([wakeup_record(tmp_path / "wakeup.txt", wakes)])
    assert figures["settle_1_us"] == pytest.approx(5.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(5.0, abs=0.01)


def test_wakeup_numbers_across_files(tmp_path):
    wakes = [(5e-6, 10e-6, 1.0, 0, 0.1e-6, 1.2, 0.15)]
    first = wakeup_record(tmp_path / "first.txt", wakes)
    second = wakeup_record(tmp_path / "second.txt", [(5e-6, 10e-6, 1.35, 0, 0.2e-6, 1.2, 0.15)])
    figures = measure.measure_wakeup([first, second])
    assert figures["settle_2_us"] == pytest.approx(settle_us(1.35, 1.2, 0.2e-6), abs=2e-3)


def test_wakeup_reference_from_an_earlier_level_of_the_same_interval(tmp_path):
    # the bench records 1.2 V at 0.15 V, moves to 0.125 V (out 1.0 V), then sleeps
    wakes = [(5e-6, 10e-6, 1.0, 0, 0.1e-6, 1.2, 0.15)]
    path = wakeup_record(tmp_path / "wakeup.txt", wakes)
    waveform = columns_of(path)
    time = waveform["time"]
    moved = (time >= 3e-6) & (time < 5e-6)
    waveform["inp"][moved] = 0.125
    waveform["out"][moved] = 1.0

    # a later level of the wake-up's own interval must not end its window
    later = time >= 20e-6
    waveform["inp"][later] = 0.1
    waveform["out"][later] = 0.8
    write(path, waveform)
    figures = measure.measure_wakeup([path])
    assert figures["settle_1_us"] == pytest.approx(settle_us(1.0, 1.2, 0.1e-6), abs=2e-3)


def test_wakeup_ignores_an_input_kick_at_the_release(tmp_path):
    wakes = [(5e-6, 10e-6, 1.0, 0, 0.1e-6, 1.2, 0.15)]
    path = wakeup_record(tmp_path / "wakeup.txt", wakes)
    waveform = columns_of(path)
    time = waveform["time"]

    # kick inp by 5 mV for 20 ns as the clamps release
    kick = (time >= 10.01e-6) & (time < 10.03e-6)
    waveform["inp"][kick] += 0.005
    write(path, waveform)
    figures = measure.measure_wakeup([path])
    assert figures["settle_1_us"] == pytest.approx(settle_us(1.0, 1.2, 0.1e-6), abs=2e-3)


def test_wakeup_needs_an_earlier_reference(tmp_path):
    wakes = [(5e-6, 10e-6, 1.0, 0, 0.1e-6, 1.0, 0.125)]
    with pytest.raises(WaveformError, match="no earlier active interval"):
        measure.measure_wakeup([wakeup_record(tmp_path / "wakeup.txt", wakes)])


def test_wakeup_needs_a_microsecond_of_power_down(tmp_path):
    wakes = [(9.5e-6, 10e-6, 1.0, 0, 0.1e-6, 1.2, 0.15)]
    with pytest.raises(WaveformError, match="1 us is needed"):
        measure.measure_wakeup([wakeup_record(tmp_path / "wakeup.txt", wakes)])


# file reading

@pytest.mark.parametrize("name, message", [
    ("bad_missing.txt", "no such file"),
    ("bad_empty.txt", "empty file"),
    ("bad_header_only.txt", "no data rows"),
    ("bad_no_header.txt", "no header line"),
    ("bad_token.txt", "line 3: non-numeric token '2.0O000000e-01'"),
    ("bad_short_row.txt", "line 3: 2 values where the header"),
    ("bad_nan.txt", "line 3: value 'nan' is NaN"),
    ("bad_backwards.txt", "line 4: time goes backwards"),
])
def test_bad_files_fail_clearly(name, message, capsys):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)

    assert measure.main(["step", str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and message.split("'")[0] in captured.err


def test_columns_match_with_or_without_v():
    waveform = read_wrdata(CASES / "step_rc.txt")
    assert np.array_equal(waveform["OUT"], waveform["v(out)"])
    with pytest.raises(WaveformError, match="no column 'g1'"):
        measure.measure_function(CASES / "step_rc.txt")


# command line

def test_cli_prints_figures():
    result = subprocess.run(
        [sys.executable, "-m", "baogainstage.measure", "gain",
         str(CASES / "gain_7p9.txt"), "--gain", "8"],
        cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["error_pct = 1.25", "vos_mv = 2"]


@pytest.mark.parametrize("arguments, message", [
    (["gain", str(CASES / "gain_7p9.txt")], "needs --gain"),
    (["step", str(CASES / "gain_7p9.txt")], "a transient needs time"),
    (["step", str(CASES / "step_rc.txt"), "--gain", "2"], "does not apply"),
    (["step", str(CASES / "step_rc.txt"), str(CASES / "step_rc.txt")], "takes one file"),
])
def test_cli_failures_are_one_line(arguments, message, capsys):
    assert measure.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and message in captured.err


def test_cli_rejects_an_unknown_kind(capsys):
    with pytest.raises(SystemExit) as stopped:
        measure.main(["nokind", str(CASES / "step_rc.txt")])
    assert stopped.value.code != 0
    assert capsys.readouterr().err.count("\n") == 1
