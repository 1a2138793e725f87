"""Tests of the model fit and of the Verilog-A model."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from baogainstage import model
from baogainstage.waveform import WaveformError


def write_open_loop(path, a0, gbw, p2, zero=None):
    frequency = np.logspace(1, 9, 801)
    s = 2j * math.pi * frequency
    gain = a0 / ((1 + s * a0 / (2 * math.pi * gbw)) * (1 + s / (2 * math.pi * p2)))
    if zero is not None:
        gain = gain * (1 + s / (2 * math.pi * zero))
    rows = "".join(f"{f:.9e} {g.real:.9e} {g.imag:.9e}\n" for f, g in zip(frequency, gain))
    path.write_text("frequency gain_re gain_im\n" + rows)


def write_feedback(path, beta, pole, stop=100e6):
    frequency = np.logspace(1, math.log10(stop), 701)
    ratio = beta / (1 + 2j * math.pi * frequency / (2 * math.pi * pole))
    rows = "".join(f"{f:.9e} {r.real:.9e} {r.imag:.9e}\n" for f, r in zip(frequency, ratio))
    path.write_text("frequency beta_re beta_im\n" + rows)


def write_slew(path, rise, fall):
    time = np.arange(0, 1e-6, 0.1e-9)
    out = np.full(time.size, 0.15)
    up = (time >= 100e-9) & (time < 500e-9)
    out[up] = np.minimum(0.15 + rise * 1e6 * (time[up] - 100e-9), 0.5)
    down = time >= 500e-9
    out[down] = np.maximum(0.5 - fall * 1e6 * (time[down] - 500e-9), 0.15)
    inp = np.where(up, 0.5, 0.15)
    rows = "".join(f"{t:.9e} {i:.9e} {o:.9e}\n" for t, i, o in zip(time, inp, out))
    path.write_text("time v(inp) v(out)\n" + rows)


def test_two_pole_response_is_recovered(tmp_path):
    write_open_loop(tmp_path / "open.dat", 1600, 45e6, 130e6)
    fit = model.fit_open_loop(tmp_path / "open.dat")
    assert fit["a0"] == pytest.approx(1600, rel=1e-3)
    assert fit["gbw"] == pytest.approx(45e6, rel=2e-3)
    assert fit["p2"] == pytest.approx(130e6, rel=1e-2)


def test_gbw_comes_from_the_asymptote_not_unity(tmp_path):
    # a second pole near the unity-gain frequency pulls it well below GBW
    write_open_loop(tmp_path / "open.dat", 1000, 40e6, 60e6)
    fit = model.fit_open_loop(tmp_path / "open.dat")
    assert fit["gbw"] == pytest.approx(40e6, rel=2e-3)
    assert fit["unity"] < 0.9 * 40e6
    assert fit["p2"] == pytest.approx(60e6, rel=1e-2)


def test_a_zero_shows_as_a_higher_second_pole(tmp_path):
    write_open_loop(tmp_path / "open.dat", 1000, 40e6, 100e6, zero=300e6)
    fit = model.fit_open_loop(tmp_path / "open.dat")
    assert fit["p2"] > 100e6


def test_a_flat_response_fails(tmp_path):
    frequency = np.logspace(1, 9, 100)
    (tmp_path / "open.dat").write_text("frequency gain_re gain_im\n" + "".join(
        f"{f:.6e} 5.0 0.0\n" for f in frequency))
    with pytest.raises(model.ModelError):
        model.fit_open_loop(tmp_path / "open.dat")


def test_a_garbled_open_loop_file_fails(tmp_path):
    (tmp_path / "open.dat").write_text("frequency gain_re gain_im\n10 1.0 x\n")
    with pytest.raises(WaveformError):
        model.fit_open_loop(tmp_path / "open.dat")


def test_feedback_pole_is_recovered(tmp_path):
    write_feedback(tmp_path / "feedback.dat", 0.125, 45e6)
    assert model.fit_feedback(tmp_path / "feedback.dat") == pytest.approx(45e6, rel=1e-3)
    write_feedback(tmp_path / "feedback.dat", 0.125, 90e6)
    assert model.fit_feedback(tmp_path / "feedback.dat") == pytest.approx(90e6, rel=1e-3)


@pytest.mark.parametrize("beta, pole, stop", [(0.125, -45e6, 100e6), (0.125, 1e6, 100e6),
                                               (0.125, 45e6, 5e6), (-0.125, 45e6, 100e6)])
def test_a_lead_a_near_pole_a_short_sweep_or_a_bad_ratio_fails(tmp_path, beta, pole, stop):
    write_feedback(tmp_path / "feedback.dat", beta, pole, stop)
    with pytest.raises(model.ModelError):
        model.fit_feedback(tmp_path / "feedback.dat")


@pytest.mark.parametrize("rise, fall", [(40, 60), (60, 40)])
def test_peak_slew_takes_the_slower_edge(tmp_path, rise, fall):
    write_slew(tmp_path / "slew.dat", rise, fall)
    assert model.peak_slew(tmp_path / "slew.dat") == pytest.approx(40, rel=0.01)


def test_peak_slew_needs_both_edges(tmp_path):
    write_slew(tmp_path / "slew.dat", 40, 0)
    with pytest.raises(model.ModelError):
        model.peak_slew(tmp_path / "slew.dat")


def test_a_missing_slew_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        model.peak_slew(tmp_path / "slew.dat")


def test_the_capacitor_on_vo_is_found(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X1 cz vo sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4\n"
                       "X2 x xg sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n")
    assert model.compensation_device(netlist) == "sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4"


@pytest.mark.parametrize("text", ["", "X1 cz vo sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n"
                                      "X2 vo cy sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n"])
def test_none_or_two_capacitors_on_vo_fail(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(model.ModelError):
        model.compensation_device(netlist)


# the model itself, compiled and run in a closed loop

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice must be on PATH")
    folder = tmp_path_factory.mktemp("model")
    return folder, model.compile_model(folder)


def run_model(folder, osdi, body):
    deck = folder / "deck.sp"
    deck.write_text(f"* model test\n.control\npre_osdi {osdi}\n.endc\n"
                    ".model pga_model baogainstage a0=1000 gbw=40e6 p2=120e6 i5=40e-6 cc=1e-12 "
                    "vlo=0.05 vhi=1.75 beta8=0.125\n"
                    "nmodel vdd 0 0 inp out g1 g0 pd pga_model\n"
                    "vvdd vdd 0 1.8\nrsrc src inp 1k\ncload out 0 2p\n" + body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = model.FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_model_gain_and_bandwidth_follow_its_equations(compiled):
    folder, osdi = compiled
    figures = run_model(folder, osdi, """vg1 g1 0 1.8
vg0 g0 0 1.8
vpd pd 0 0
vsrc src 0 dc 0.1 ac 1
.control
set num_threads=1
op
let gain = v(out)/v(inp)
echo "gain = $&gain"
ac dec 200 10 1g
let gain_db = vdb(out)
meas ac g10 find gain_db at=10
let edge = g10 - 3
meas ac f3 when gain_db=edge fall=1
echo "f3 = $&f3"
.endc
.end
""")
    # out = (vmid + A0 vin) / (1 + A0 beta), and a -3 dB point near beta GBW
    vmid = (0.05 + 1.75) / 2
    assert figures["gain"] * 0.1 == pytest.approx((vmid + 1000 * 0.1) / (1 + 1000 / 8), rel=1e-4)
    beta_gbw = 40e6 / 8
    assert 1.0 * beta_gbw < figures["f3"] < 1.1 * beta_gbw


def test_model_slews_at_i5_over_cc(compiled):
    folder, osdi = compiled
    figures = run_model(folder, osdi, """vg1 g1 0 0
vg0 g0 0 0
vpd pd 0 0
vsrc src 0 pulse(0.2 1.2 10n 1n 1n 300n 1u)
.control
set num_threads=1
tran 0.1n 200n
let slope = deriv(v(out))
meas tran peak max slope from=10n to=100n
echo "slew = $&peak"
.endc
.end
""")
    assert figures["slew"] == pytest.approx(40e-6 / 1e-12, rel=0.03)


def test_model_output_floats_in_power_down(compiled):
    folder, osdi = compiled
    figures = run_model(folder, osdi, """vg1 g1 0 1.8
vg0 g0 0 1.8
vpd pd 0 1.8
vsrc src 0 dc 0.1
.ic v(out)=1.0
.control
set num_threads=1
tran 1n 1u uic
meas tran held find v(out) at=1u
echo "held = $&held"
.endc
.end
""")
    assert figures["held"] == pytest.approx(1.0, abs=1e-3)
