"""Fit of the Verilog-A model to the transistors at one corner."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import measure_gain, measure_step, time_column
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "baogainstage.va"
TOP_INCLUDE = ".include $ROOT/circuits/pga_top.spice"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
NGSPICE_FAILURE = re.compile(r"^\s*(error|fatal)|failed|doanalyses|no convergence|singular",
                             re.IGNORECASE)
# tap ratios of codes 00 to 11, selected by sel0 to sel3
CODES = ("beta1", "beta2", "beta4", "beta8")
ASYMPTOTE_TOLERANCE = 0.02
FEEDBACK_FIT_HZ = 10e6
SLEW_GRID_S = 0.1e-9
SLEW_SPAN_S = 1e-9
RUN_MINUTES = 20


class ModelError(Exception):
    """A block run or a fit that cannot be used."""


# ngspice runs

def run_ngspice(deck, folder):
    """Run one deck in batch mode and return the figures that it echoes."""
    name = deck.stem
    print(f"model: running {name}", file=sys.stderr)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_MINUTES * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {RUN_MINUTES} minutes")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    bad = [line for line in log.splitlines() if NGSPICE_FAILURE.search(line)]
    if bad:
        raise ModelError(f"{name}: {bad[0].strip()}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{name}: unreadable figure '{line.strip()}'")
    return figures


def wanted(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{deck}: no {', '.join(missing)} in its output")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{deck}: a figure is not finite ({values})")
    return values


def transistor_deck(folder, name, body):
    """A deck on the cells of this corner, through the sign-off header and netlist."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelError(f"{path} does not exist")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} on transistors\n.include {header}\n.include {netlist}\n"
                    + body.replace("$ROOT", str(ROOT)))
    return deck


def bench_body(bench):
    """A bench deck without its title line, for either kind of run."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = text.splitlines(keepends=True)
    if TOP_INCLUDE not in text:
        raise ModelError(f"benches/{bench}.sp does not include the top netlist")
    return "".join(lines[1:])


# block runs

# supplies, a 0.1 V input through 1 kOhm with AC on it, and the 2 pF load
GAIN8_DRIVE = """vvdd vdd 0 {vdd}
vvss vss 0 0
vsrc src 0 dc 0.1 ac 1
rsrc src inp 1k
cload out 0 2p
"""

OPEN_LOOP = """
.include $ROOT/circuits/pga_top.spice

* gain 8, loop closed at DC through lbreak and open above a millihertz
xdut vdd vss 0 inp out vdd vdd 0 fbs fbx pga_top
lbreak fbs fbx 1e9
cbreak fbx 0 1
""" + GAIN8_DRIVE + """
.control
set num_threads=1
op
let vos_mv = (v(fbx) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
ac dec 100 10 1g
let gain_re = real(v(xdut.vo)/v(inp))
let gain_im = imag(v(xdut.vo)/v(inp))
set wr_singlescale
set wr_vecnames
wrdata open_loop.dat gain_re gain_im
.endc
.end
"""

FEEDBACK = """
.include $ROOT/circuits/pga_top.spice

* gain 8 in closed loop, fb over vo through the tap and the load at fb
xdut vdd vss 0 inp out vdd vdd 0 fb fb pga_top
""" + GAIN8_DRIVE + """
.control
set num_threads=1
ac dec 100 10 100meg
let beta_re = real(v(fb)/v(xdut.vo))
let beta_im = imag(v(fb)/v(xdut.vo))
set wr_singlescale
set wr_vecnames
wrdata feedback.dat beta_re beta_im
.endc
.end
"""

LIMITS = """
.include $ROOT/circuits/pga_top.spice

* output levels with the input pair driven to either side
xdut vdd vss 0 inp out vdd vdd 0 fbs fbx pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 0.3
vfbx fbx 0 0.2
cload out 0 2p

.control
set num_threads=1
op
let vhi_v = v(xdut.vo)
echo "vhi_v = $&vhi_v"
alter vinp dc = 0.2
alter vfbx dc = 0.3
op
let vlo_v = v(xdut.vo)
echo "vlo_v = $&vlo_v"
.endc
.end
"""

LADDER = """
* tap ratios at the gain-8 output level, selects driven from the rails
xladder vo 0 fb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 pga_ladder
vvdd vdd 0 {vdd}
vvo vo 0 0.8
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vselb0 selb0 0 {vdd}
vselb1 selb1 0 {vdd}
vselb2 selb2 0 {vdd}
vselb3 selb3 0 {vdd}

.control
set num_threads=1
"""

SLEW = """
.include $ROOT/circuits/pga_top.spice

* gain 1, input 0.15 V to 0.5 V and back, which steers the whole tail
xdut vdd vss 0 inp out 0 0 0 fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vsrc src 0 pulse(0.15 0.5 100n 1n 1n 399n 1u)
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
save v(inp) v(out)
tran 0.1n 1u 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata slew.dat v(inp) v(out)
.endc
.end
"""

CAPACITOR = """
* the compensation capacitor of the extracted core, alone
xcc top 0 {device}
vcc top 0 dc 0.8 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cc_pf = -imag(i(vcc))/(2*pi*1e6)*1e12
echo "cc_pf = $&cc_pf"
.endc
.end
"""


def corner_vdd():
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        return float(vdd)
    except (TypeError, ValueError):
        raise ModelError(f"SIGNOFF_VDD must be a number, not {vdd!r}")


def ladder_body():
    vdd = corner_vdd()
    body = LADDER
    for index, name in enumerate(CODES):
        source = f"vsel{index}"
        body += (f"alter {source} dc = {vdd}\nalter vselb{index} dc = 0\nop\n"
                 f"let {name} = v(fb)/v(vo)\necho \"{name} = $&{name}\"\n"
                 f"alter {source} dc = 0\nalter vselb{index} dc = {vdd}\n")
    return body + ".endc\n.end\n"


def compensation_device(netlist):
    """The instance line of the MIM capacitor on vo, without its name and nets."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and "cap_mim" in fields[3] and "vo" in fields[1:3]:
            found.append(" ".join(fields[3:]))
    if len(found) != 1:
        raise ModelError(f"{netlist}: {len(found)} MIM capacitors on vo, one is needed")
    return found[0]


# fits

def fit_open_loop(path):
    """A0, GBW from the low-frequency asymptote, and p2 from the phase at unity gain."""
    waveform = read_wrdata(path)
    frequency = waveform.scale
    gain = waveform.column("gain_re") + 1j * waveform.column("gain_im")
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if frequency.size < 10 or frequency[0] > 20:
        raise ModelError(f"{path}: the sweep must start near 10 Hz")

    a0 = float(magnitude[0])
    if a0 < 10:
        raise ModelError(f"{path}: the open-loop gain is only {a0:.3g} at {frequency[0]:.3g} Hz")

    # take gain x frequency where the gain is sqrt(A0), far from both poles
    level = math.sqrt(a0)
    index = int(np.argmax(magnitude < level))
    if index == 0:
        raise ModelError(f"{path}: the gain never falls to {level:.3g}")
    product = magnitude * frequency
    gbw = float(np.interp(level, magnitude[index:index - 2:-1], product[index:index - 2:-1]))
    asymptote = product[(magnitude < level * 3) & (magnitude > level / 3)]
    spread = float(np.ptp(asymptote) / gbw) if asymptote.size else math.inf
    if spread > ASYMPTOTE_TOLERANCE:
        raise ModelError(f"{path}: gain x frequency moves {100 * spread:.1f} % about "
                         f"{level:.3g}, no single-pole region")

    # find unity gain, then the phase beyond the dominant pole there
    index = int(np.argmax(magnitude < 1))
    if index == 0:
        raise ModelError(f"{path}: the gain never falls to 1")
    unity = float(np.exp(np.interp(0, np.log(magnitude[index:index - 2:-1]),
                                   np.log(frequency[index:index - 2:-1]))))
    phase_unity = float(np.interp(unity, frequency, phase))
    p1 = gbw / a0
    excess = -phase_unity - math.atan(unity / p1)
    if not 0 < excess < math.pi / 2:
        raise ModelError(f"{path}: excess phase at {unity:.3g} Hz is "
                         f"{math.degrees(excess):.1f} deg, not one more pole")
    p2 = unity / math.tan(excess)
    return {"a0": a0, "gbw": gbw, "p2": p2, "unity": unity,
            "pm_deg": 180 + math.degrees(phase_unity)}


def fit_feedback(path):
    """The pole of fb over vo, from its phase at FEEDBACK_FIT_HZ."""
    waveform = read_wrdata(path)
    frequency = waveform.scale
    beta = waveform.column("beta_re") + 1j * waveform.column("beta_im")
    if frequency.size < 10 or not frequency[0] < FEEDBACK_FIT_HZ < frequency[-1]:
        raise ModelError(f"{path}: the sweep must cover {FEEDBACK_FIT_HZ:g} Hz")
    if not 0 < beta[0].real <= 1:
        raise ModelError(f"{path}: fb over vo is {beta[0].real:.3g} at {frequency[0]:.3g} Hz")

    # one pole gives a lag of atan(f/pfb)
    lag = -float(np.interp(FEEDBACK_FIT_HZ, frequency, np.unwrap(np.angle(beta))))
    if not 0 < lag < math.pi / 4:
        raise ModelError(f"{path}: fb lags vo by {math.degrees(lag):.2f} deg at "
                         f"{FEEDBACK_FIT_HZ:g} Hz, not one distant pole")
    return FEEDBACK_FIT_HZ / math.tan(lag)


def peak_slew(path):
    """The smaller of the steepest rise and the steepest fall of out, in V/us."""
    waveform = read_wrdata(path)
    time = time_column(waveform)
    inp, out = waveform.column("inp"), waveform.column("out")

    # differentiate over a fixed span on a uniform grid
    grid = np.arange(time[0], time[-1], SLEW_GRID_S)
    steps = int(round(SLEW_SPAN_S / SLEW_GRID_S))
    if grid.size <= steps:
        raise ModelError(f"{path}: the transient is shorter than {SLEW_SPAN_S:g} s")
    level = np.interp(grid, time, out)
    slope = (level[steps:] - level[:-steps]) / SLEW_SPAN_S
    middle = grid[:-steps] + SLEW_SPAN_S / 2

    # split at the input's falling edge
    high = np.flatnonzero(inp > 0.5 * (np.min(inp) + np.max(inp)))
    if high.size == 0 or high[-1] + 1 >= time.size or high[0] == 0:
        raise ModelError(f"{path}: inp makes no rising and falling edge")
    split = float(time[high[-1]])
    rise = float(np.max(slope[middle < split], initial=0))
    fall = float(-np.min(slope[middle >= split], initial=0))
    if rise <= 0 or fall <= 0:
        raise ModelError(f"{path}: out does not follow both edges of inp")
    return min(rise, fall) * 1e-6


# model runs

def compile_model(folder):
    print(f"model: compiling {MODEL_SOURCE.name}", file=sys.stderr)
    target = folder / "baogainstage.osdi"
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                            capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError("openvaf failed, see openvaf.log")
    return target


def model_card(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model pga_model baogainstage {values}\n"


def model_deck(folder, name, body, osdi, parameters):
    """A bench deck with the top replaced by the Verilog-A model."""
    vdd = corner_vdd()
    wrapper = ("* top replaced by the model\n"
               + model_card(parameters)
               + ".subckt pga_top vdd vss ref inp out g1 g0 pd fbs fbx\n"
               + "nmodel vdd vss ref inp out g1 g0 pd pga_model\n"
               + "* the model's ladder is inside it, so hold the open feedback ports\n"
               + "rfbs fbs ref 1g\n"
               + "rfbx fbx ref 1g\n"
               + ".ends pga_top\n")
    (folder / "model_top.spice").write_text(wrapper)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} on the model\n.control\npre_osdi {osdi}\n.endc\n"
                    f".param vdd={vdd}\n"
                    + body.replace(TOP_INCLUDE, f".include {folder / 'model_top.spice'}"))
    return deck


def in_folder(folder, name, stem):
    """Move a deck's data file so that both kinds of run keep theirs."""
    source = folder / name
    if not source.is_file():
        raise ModelError(f"{stem}: no {name} was written")
    target = folder / f"{stem}.{name}"
    source.replace(target)
    return target


# bench

def fit(folder):
    netlist = os.environ.get("SIGNOFF_NETLIST", "")

    # take the block figures at this corner
    figures = run_ngspice(transistor_deck(folder, "open_loop", OPEN_LOOP), folder)
    (vos_mv,) = wanted(figures, ["vos_mv"], "open_loop")
    open_loop = fit_open_loop(folder / "open_loop.dat")
    vhi, vlo = wanted(run_ngspice(transistor_deck(folder, "limits", LIMITS), folder),
                      ["vhi_v", "vlo_v"], "limits")
    if not vlo < vhi:
        raise ModelError(f"limits: vlo {vlo:.3g} V is not below vhi {vhi:.3g} V")
    betas = wanted(run_ngspice(transistor_deck(folder, "ladder", ladder_body()), folder),
                   list(CODES), "ladder")
    run_ngspice(transistor_deck(folder, "feedback", FEEDBACK), folder)
    pfb = fit_feedback(folder / "feedback.dat")
    device = compensation_device(netlist)
    (cc_pf,) = wanted(run_ngspice(
        transistor_deck(folder, "capacitor", CAPACITOR.replace("{device}", device)), folder),
        ["cc_pf"], "capacitor")

    # take I5 from the slew of a large step and Cc
    run_ngspice(transistor_deck(folder, "slew", SLEW), folder)
    slew = peak_slew(folder / "slew.dat")
    i5 = slew * 1e6 * cc_pf * 1e-12

    parameters = {"a0": open_loop["a0"], "gbw": open_loop["gbw"], "p2": open_loop["p2"],
                  "i5": i5, "cc": cc_pf * 1e-12, "vos": vos_mv * 1e-3,
                  "vlo": vlo, "vhi": vhi, "pfb": pfb}
    parameters.update(zip(CODES, betas))
    (folder / "model_parameters.txt").write_text(model_card(parameters))
    print(f"model: wrote {folder / 'model_parameters.txt'}", file=sys.stderr)

    figures = {
        "a0_db": 20 * math.log10(open_loop["a0"]),
        "gbw_mhz": open_loop["gbw"] / 1e6,
        "p2_mhz": open_loop["p2"] / 1e6,
        "open_loop_pm_deg": open_loop["pm_deg"],
        "cc_pf": cc_pf,
        "peak_slew_vus": slew,
        "i5_ua": i5 * 1e6,
        "vos_mv": vos_mv,
        "vlo_v": vlo,
        "vhi_v": vhi,
        "pfb_mhz": pfb / 1e6,
    }
    figures.update(zip(CODES, betas))
    return parameters, figures


def compare(folder, osdi, parameters):
    # run the ac_g8 deck on both
    (bw_transistors,) = wanted(run_ngspice(
        transistor_deck(folder, "ac_transistors", bench_body("ac_g8")), folder),
        ["bw_mhz"], "ac_transistors")
    in_folder(folder, "ac.dat", "transistors")
    (bw_model,) = wanted(run_ngspice(
        model_deck(folder, "ac_model", bench_body("ac_g8"), osdi, parameters), folder),
        ["bw_mhz"], "ac_model")
    in_folder(folder, "ac.dat", "model")

    # run the gain-2 step on both, for the datasheet
    run_ngspice(transistor_deck(folder, "step_transistors", bench_body("step_g2")), folder)
    step_transistors = measure_step(in_folder(folder, "step.dat", "transistors"))
    run_ngspice(model_deck(folder, "step_model", bench_body("step_g2"), osdi, parameters),
                folder)
    step_model = measure_step(in_folder(folder, "step.dat", "model"))

    # run the gain-8 slope on the model
    run_ngspice(model_deck(folder, "gain_model", bench_body("gain_g8"), osdi, parameters),
                folder)
    gain = measure_gain(in_folder(folder, "gain.dat", "model"), 8)

    return {
        "bw_transistors_mhz": bw_transistors,
        "bw_model_mhz": bw_model,
        "bw_error_pct": abs(bw_model / bw_transistors - 1) * 100,
        "slew_transistors_vus": step_transistors["slew_vus"],
        "slew_model_vus": step_model["slew_vus"],
        "settle_transistors_ns": step_transistors["settle_ns"],
        "settle_model_ns": step_model["settle_ns"],
        "gain_error_pct": gain["error_pct"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baogainstage.model", description=__doc__)
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        osdi = compile_model(folder)
        parameters, figures = fit(folder)
        figures.update(compare(folder, osdi, parameters))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite ({value})")
    except (ModelError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # report the fit and the comparison
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
