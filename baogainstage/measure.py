"""Waveform measurements of the benches."""

import argparse
import math
import sys

import numpy as np

from .waveform import (WaveformError, crossings, last_outside, last_sample_before,
                       local_slope, read_wrdata, value_at, window)

SETTLE_BAND_V = 1e-3
LEVEL_MATCH_V = 1e-3
EDGE_START_FRACTION = 0.05
SLEW_LEVELS = (0.1, 0.5, 0.9)
GAIN_CODES = {(0, 0): 1, (0, 1): 2, (1, 0): 4, (1, 1): 8}
CORE_CURRENT_RANGE_A = (5e-6, 20e-6)
CORE_SETTLE_FRACTION = 0.05
WAKEUP_BAND_FRACTION = 0.01
DROOP_SPAN_S = 1e-6


def columns(waveform, *names):
    return [waveform[name] for name in names]


def time_column(waveform):
    if waveform.scale_name.lower() != "time":
        raise WaveformError(
            f"{waveform.path}: scale is '{waveform.scale_name}', a transient needs time")
    time = waveform.scale
    if time.size < 2 or time[-1] <= time[0]:
        raise WaveformError(f"{waveform.path}: the transient spans no time")
    return time


# step_g2

def input_edges(time, inp, path):
    low, high = float(np.min(inp)), float(np.max(inp))
    if high - low <= 0:
        raise WaveformError(f"{path}: inp never moves")
    times, directions = crossings(time, inp, 0.5 * (low + high))
    if times.size != 2 or set(directions) != {1, -1}:
        raise WaveformError(
            f"{path}: inp makes {times.size} edges at its 50 % level, "
            "one rising and one falling are needed")

    # Find where each edge leaves its level. The output already moves at the
    # next edge's 50 % point, so the final value is taken before this point.
    starts = []
    for when, direction in zip(times, directions):
        level = low + EDGE_START_FRACTION * (high - low) if direction > 0 \
            else high - EDGE_START_FRACTION * (high - low)
        earlier, _ = crossings(time, inp, level)
        earlier = earlier[earlier <= when]
        starts.append(float(earlier[-1]) if earlier.size else float(when))
    return list(zip(times.tolist(), starts, directions.tolist()))


def measure_edge(time, out, middle, start, stop, before, path):
    """Settling, slew and overshoot of one output edge."""
    final = value_at(time, out, stop)
    swing = final - before
    if swing == 0:
        raise WaveformError(f"{path}: out does not move on the edge at {middle:.6g} s")

    # time the settling from the input's 50 % point
    window_time, window_out = window(time, out, middle, stop)
    settled = last_outside(window_time, window_out, final, SETTLE_BAND_V)
    settle = 0.0 if settled is None else settled - middle

    # fit the slew at the first crossing of each level
    direction = 1 if swing > 0 else -1
    slopes = []
    for fraction in SLEW_LEVELS:
        level = before + fraction * swing
        times, directions = crossings(time, out, level)
        found = times[(directions == direction) & (times >= start) & (times <= stop)]
        if found.size == 0:
            raise WaveformError(
                f"{path}: out never crosses {100 * fraction:.0f} % of the edge at "
                f"{middle:.6g} s ({level:.6g} V)")
        slopes.append(local_slope(time, out, float(found[0])))
    slew = abs(float(np.mean(slopes)))

    # measure the overshoot past the final value
    beyond = direction * (window_out - final)
    overshoot = max(float(np.max(beyond)), 0.0) / abs(swing) * 100

    return settle, slew, overshoot


def measure_step(path):
    waveform = read_wrdata(path)
    time = time_column(waveform)
    inp, out = columns(waveform, "inp", "out")
    edges = input_edges(time, inp, path)

    results = {}
    before = float(out[last_sample_before(time, edges[0][1])])
    for index, (middle, start, direction) in enumerate(edges):
        # end the window on the last sample before the next edge
        if index + 1 < len(edges):
            stop = float(time[last_sample_before(time, edges[index + 1][1])])
        else:
            stop = float(time[-1])
        if stop <= middle:
            raise WaveformError(f"{path}: no samples between the edges at {middle:.6g} s")
        settle, slew, overshoot = measure_edge(time, out, middle, start, stop, before, path)
        results["rise" if direction > 0 else "fall"] = (settle, slew, overshoot)
        before = value_at(time, out, stop)

    return {
        "settle_ns": max(edge[0] for edge in results.values()) * 1e9,
        "slew_vus": min(edge[1] for edge in results.values()) * 1e-6,
        "overshoot_pct": max(edge[2] for edge in results.values()),
    }


# gain_g8

def measure_gain(path, gain):
    if gain is None:
        raise WaveformError("kind gain needs --gain")
    if not (math.isfinite(gain) and gain > 0):
        raise WaveformError(f"--gain must be positive, not {gain}")
    waveform = read_wrdata(path)
    inp, out = columns(waveform, "inp", "out")

    # fit through the end points
    low, high = int(np.argmin(inp)), int(np.argmax(inp))
    if inp[high] - inp[low] <= 0:
        raise WaveformError(f"{path}: fewer than 2 distinct inputs")
    slope = (out[high] - out[low]) / (inp[high] - inp[low])
    if slope == 0:
        raise WaveformError(f"{path}: out does not change with inp")
    intercept = out[low] - slope * inp[low]

    return {
        "error_pct": 100 * abs(slope - gain) / gain,
        "vos_mv": 1000 * intercept / slope,
    }


# function

def plateaus(time, code, active, inp):
    """(first, last) sample indices of each run of steady code and input while active."""
    runs = []
    first = None
    low = high = 0.0
    for index in range(time.size):
        if not active[index]:
            if first is not None:
                runs.append((first, index - 1))
                first = None
            continue
        if first is not None:
            new_low, new_high = min(low, inp[index]), max(high, inp[index])
            if code[index] == code[first] and new_high - new_low <= LEVEL_MATCH_V:
                low, high = new_low, new_high
                continue
            runs.append((first, index - 1))
        first = index
        low = high = inp[index]
    if first is not None:
        runs.append((first, time.size - 1))
    return runs


# a level must last this share of the longest one to count as settled
SETTLED_FRACTION = 0.1


def settled_plateaus(time, code, active, inp):
    """The plateaus that last long enough to be levels, not the short runs of an edge or kick."""
    runs = plateaus(time, code, active, inp)
    longest = max((time[last] - time[first] for first, last in runs), default=0.0)
    return [(first, last) for first, last in runs if time[last] - time[first] >= SETTLED_FRACTION * longest]


def measure_function(path):
    waveform = read_wrdata(path)
    time = time_column(waveform)
    g1, g0, pd, inp, out = columns(waveform, "g1", "g0", "pd", "inp", "out")

    # decode the logic against half the highest gain bit
    threshold = 0.5 * max(float(np.max(g1)), float(np.max(g0)))
    code = 2 * (g1 > threshold).astype(int) + (g0 > threshold).astype(int)
    active = pd <= threshold

    # collect each code's plateau ends
    ends = {value: [] for value in range(4)}
    for first, last in settled_plateaus(time, code, active, inp):
        ends[int(code[first])].append((float(inp[last]), float(out[last])))

    results = {}
    gains = {}
    for (bit1, bit0), gain in GAIN_CODES.items():
        points = ends[2 * bit1 + bit0]
        if points:
            low, high = min(points), max(points)
        if not points or high[0] - low[0] <= LEVEL_MATCH_V:
            raise WaveformError(
                f"{path}: code {bit1}{bit0} (gain {gain}) lacks two distinct input levels")
        slope = (high[1] - low[1]) / (high[0] - low[0])
        results[f"error_g{gain}_pct"] = 100 * abs(slope - gain) / gain
        gains[f"gain_g{gain}"] = slope

    return {"error_pct": max(results.values()), **results, **gains}


# startup

def core_current(waveform):
    """R_B's current, (vdd - rs) / R_B, signed so that a running core is positive.

    R_B is the replica's last sample, because its first sample also carries
    the charging of the replica's own capacitance.
    """
    vdd, rs, rb = columns(waveform, "vdd", "rs", "rb")
    resistance = float(rb[-1])
    if resistance <= 0:
        raise WaveformError(f"{waveform.path}: final R_B is {resistance:.6g} Ohm")
    return (vdd - rs) / resistance


def startup_time(path):
    waveform = read_wrdata(path)
    time = time_column(waveform)
    vdd, ikick = columns(waveform, "vdd", "ikick")
    icore = core_current(waveform)

    # time the supply at 95 % of final
    vdd_final = float(vdd[-1])
    if vdd_final <= 0:
        raise WaveformError(f"{path}: final vdd is {vdd_final:.6g} V")
    if vdd[0] >= 0.95 * vdd_final:
        t95 = float(time[0])
    else:
        times, directions = crossings(time, vdd, 0.95 * vdd_final)
        t95 = float(times[directions > 0][0])

    # take the whole window for a core that never started
    final = float(icore[-1])
    low, high = CORE_CURRENT_RANGE_A
    if not low <= final <= high:
        start = float(time[-1]) - t95
    else:
        settled = last_outside(time, icore, final, CORE_SETTLE_FRACTION * final)
        start = 0.0 if settled is None else max(settled - t95, 0.0)

    return start, abs(float(ikick[-1]))


def measure_startup(paths):
    if len(paths) != 2:
        raise WaveformError(
            f"kind startup needs two files (fast ramp, slow ramp), {len(paths)} given")
    fast, slow = (startup_time(path) for path in paths)
    return {
        "start_us": max(fast[0], slow[0]) * 1e6,
        "start_fast_us": fast[0] * 1e6,
        "start_slow_us": slow[0] * 1e6,
        "kick_ua": max(fast[1], slow[1]) * 1e6,
    }


# wakeup

def wakeups(path):
    """(settling time, hold droop) of each wake-up in one record."""
    waveform = read_wrdata(path)
    time = time_column(waveform)
    pd, inp, out = columns(waveform, "pd", "inp", "out")

    # split the record at pd's 50 % point
    middle = 0.5 * (float(np.min(pd)) + float(np.max(pd)))
    times, directions = crossings(time, pd, middle)
    wakes = times[directions < 0]
    if wakes.size == 0:
        raise WaveformError(f"{path}: pd never falls")
    sleeps = times[directions > 0]

    # steady-input stretches of active operation
    steady = settled_plateaus(time, np.zeros(time.size), pd < middle, inp)
    steady_ends = [last for _, last in steady]

    found = []
    for number, wake in enumerate(wakes.tolist(), start=1):
        # the wake-up window runs from pd's release to the end of the next steady stretch
        following = [last for first, last in steady if time[first] >= wake]
        if not following:
            raise WaveformError(f"{path}: wake-up {number} at {wake:.6g} s has no samples")
        last = following[0]
        end_input = float(inp[last])

        # take the reference from the latest earlier steady stretch at the same input
        matches = [end for end in steady_ends
                   if time[end] < wake and abs(float(inp[end]) - end_input) <= LEVEL_MATCH_V]
        if not matches:
            raise WaveformError(
                f"{path}: wake-up {number} at {wake:.6g} s ends at inp {end_input:.6g} V, "
                "which no earlier active interval reached")
        reference = float(out[matches[-1]])
        band = WAKEUP_BAND_FRACTION * abs(reference)

        # settle within the band, or the whole interval if out never reaches it
        end_time = float(time[last])
        if end_time <= wake:
            raise WaveformError(f"{path}: wake-up {number} at {wake:.6g} s has no samples")
        if abs(float(out[last]) - reference) > band:
            settle = end_time - wake
        else:
            window_time, window_out = window(time, out, wake, end_time)
            settled = last_outside(window_time, window_out, reference, band)
            settle = 0.0 if settled is None else settled - wake

        # measure the droop over the last microsecond of power-down
        earlier_sleeps = sleeps[sleeps < wake]
        asleep = float(earlier_sleeps[-1]) if earlier_sleeps.size else float(time[0])
        if wake - asleep < DROOP_SPAN_S:
            raise WaveformError(
                f"{path}: power-down before wake-up {number} lasts "
                f"{(wake - asleep) * 1e6:.6g} us, 1 us is needed for the droop")
        droop = abs(value_at(time, out, wake) - value_at(time, out, wake - DROOP_SPAN_S))
        found.append((settle, droop))
    return found


def measure_wakeup(paths):
    found = [result for path in paths for result in wakeups(path)]
    settles = {f"settle_{number}_us": settle * 1e6
               for number, (settle, _) in enumerate(found, start=1)}
    return {
        "settle_us": max(settles.values()),
        "hold_droop_mv": max(droop for _, droop in found) * 1e3,
        **settles,
    }


# command line

class QuietParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"measure: {message}\n")


def main(argv=None):
    parser = QuietParser(
        prog="python3 -m baogainstage.measure",
        description="Print bench figures from ngspice wrdata files as 'name = value'.")
    parser.add_argument("kind", choices=["step", "gain", "function", "startup", "wakeup"])
    parser.add_argument("files", nargs="+")
    parser.add_argument("--gain", type=float, help="nominal gain, for kind gain")
    arguments = parser.parse_args(argv)

    try:
        if arguments.gain is not None and arguments.kind != "gain":
            raise WaveformError(f"--gain does not apply to kind {arguments.kind}")
        if arguments.kind not in ("startup", "wakeup") and len(arguments.files) != 1:
            raise WaveformError(
                f"kind {arguments.kind} takes one file, {len(arguments.files)} given")
        path = arguments.files[0]
        if arguments.kind == "step":
            figures = measure_step(path)
        elif arguments.kind == "gain":
            figures = measure_gain(path, arguments.gain)
        elif arguments.kind == "function":
            figures = measure_function(path)
        elif arguments.kind == "startup":
            figures = measure_startup(arguments.files)
        else:
            figures = measure_wakeup(arguments.files)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise WaveformError(f"{name} is not finite ({value})")
    except WaveformError as error:
        print(f"measure {arguments.kind}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure {arguments.kind}: internal error, {type(error).__name__}: {error}",
              file=sys.stderr)
        return 1

    # report the figures
    print(f"measure {arguments.kind}: {len(figures)} figures from "
          f"{', '.join(arguments.files)}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {float(value) + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
