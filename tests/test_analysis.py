"""Tests of the noise split and stage gain parsing."""

import math
from pathlib import Path

import pytest

from baogainstage.analysis import (OTHER, AnalysisError, figure, group_of, parse_noise,
                                   parse_op, probes_exist, split_noise, stage_gains)

CASES = Path(__file__).parent / "cases"
CASCODE = "xcore.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt"


def small_noise():
    path = CASES / "noise_split_small.txt"
    return parse_noise(path.read_text(), str(path))


def test_noise_keeps_one_total_per_element():
    total, elements = small_noise()
    assert total == pytest.approx(4e-4)
    assert sorted(elements) == sorted([
        "xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt",
        "xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt", CASCODE,
        "xladder.xr16b.rbody", "xladder.xr16b.rhead"])


def test_groups_add_in_power_to_the_total():
    total, elements = small_noise()
    powers, others = split_noise(elements)
    assert math.sqrt(powers["Input pair M1, M2"]) == pytest.approx(3e-4)
    assert math.sqrt(powers["Mirror M3, M4"]) == pytest.approx(2e-4)
    assert math.sqrt(powers["Ladder resistors"]) == pytest.approx(math.sqrt(2) * 1e-4)
    assert math.sqrt(sum(powers.values())) == pytest.approx(total)
    assert others == [CASCODE]


def test_added_devices_go_to_other():
    assert group_of("xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt") == "Mirror M3, M4"
    assert group_of("xcore.xstage1.xm3c.msky130_fd_pr__nfet_01v8_lvt") == OTHER
    assert group_of("xcore.xstage2.xm6b.msky130_fd_pr__nfet_01v8_lvt") == OTHER
    assert group_of("xctrl.x_0_.x1.msky130_fd_pr__nfet_01v8") == "Logic"
    assert group_of("xladder.xn3.msky130_fd_pr__nfet_01v8") == "Sense, isolation and clamp gates"


@pytest.mark.parametrize("text", [
    "",
    "inoise_total = 1e-05\n",
    "onoise_total = 4e-04\nonoise_total.m.xdut.xcore.xstage1.xm1.msky130 = \n",
    "onoise_total = 4e-04\nonoise_total.m.xdut.xcore.xstage1.xm1.msky130 = 3e-4x\n",
    "onoise_total = nan\n",
    "onoise_total = 4e-04\nNo. of Data Rows : 1\n",
])
def test_missing_or_garbled_noise_fails(text):
    with pytest.raises(AnalysisError):
        parse_noise(text, "case")


def test_stage_gains_from_the_operating_point():
    path = CASES / "op_gain8_small.txt"
    points = parse_op(path.read_text(), str(path))
    assert sorted(points) == [0.0375, 0.15]
    rows = stage_gains(points[0.0375], str(path))
    assert rows["G at x (uS)"] == pytest.approx(16.4)
    assert rows["Ladder 1/R (uS)"] == pytest.approx(40)
    assert rows["G at vo (uS)"] == pytest.approx(125)
    assert rows["A1 = gm1/G_x"] == pytest.approx(25)
    assert rows["A2 = gm6/G_vo"] == pytest.approx(40)
    assert rows["A0 (dB)"] == pytest.approx(60)


def test_missing_operating_point_figures_fail():
    path = CASES / "op_gain8_small.txt"
    points = parse_op(path.read_text(), str(path))
    with pytest.raises(AnalysisError, match="xm2"):
        stage_gains(points[0.15], str(path))
    with pytest.raises(AnalysisError):
        parse_op("v(xdut.vo) = 0.3\nvin = 0.0375\n", "case")


def test_log_figure_must_be_printed():
    log = "band_mhz = 6.73088\nnoise_uvrms = 470.622\n"
    assert figure(log, "run.log", "noise_uvrms") == pytest.approx(470.622)
    with pytest.raises(AnalysisError):
        figure(log, "run.log", "bw_mhz")


def test_degenerated_mirror_and_no_sink():
    # 750 Ohm under M4 at 76 uA with gm + gmbs = 1.2 mS divides its 11 uS by 1.9
    values = {"v(xdut.vo)": 0.3, "@r.xdut.xladder.xr1a.rbody[i]": 1.2e-5, "v(xdut.xcore.xstage1.s4)": 0.057,
              "@m.xdut.xcore.xstage1.xm1.m[gm]": 6e-4, "@m.xdut.xcore.xstage1.xm2.m[gds]": 7.5e-6,
              "@m.xdut.xcore.xstage1.xm4.m[gds]": 1.1e-5, "@m.xdut.xcore.xstage1.xm4.m[id]": 7.6e-5,
              "@m.xdut.xcore.xstage1.xm4.m[gm]": 1.0e-3, "@m.xdut.xcore.xstage1.xm4.m[gmbs]": 0.2e-3,
              "@m.xdut.xcore.xstage2.xmls.m[gds]": 2e-7, "@m.xdut.xcore.xstage2.xm6.m[gm]": 5.4e-3,
              "@m.xdut.xcore.xstage2.xm6.m[gds]": 8.2e-5, "@m.xdut.xcore.xstage2.xm7.m[gds]": 6e-6}
    rows = stage_gains(values, "case")
    assert "Shift sink gds (uS)" not in rows
    assert rows["Mirror M4 with Rs (uS)"] == pytest.approx(11 / 1.9, rel=1e-3)
    assert rows["G at x (uS)"] == pytest.approx(7.5 + 11 / 1.9 + 0.2, rel=1e-3)


def test_deck_lines_follow_the_circuits(tmp_path):
    (tmp_path / "pga_stage1.spice").write_text("xm4 x mg s4 vss nfet\nxrs4 s4 vss vss res\n")
    (tmp_path / "pga_stage2.spice").write_text("xmls xg pb vdd vdd pfet\n")
    assert probes_exist("print @m.xdut.xcore.xstage2.xmls.m[gds]", tmp_path)
    assert not probes_exist("print @m.xdut.xcore.xstage2.xmks.m[gds]", tmp_path)
    assert probes_exist("print v(xdut.xcore.xstage1.s4)", tmp_path)
    assert not probes_exist("print v(xdut.xcore.xstage1.s3)", tmp_path)
