"""Tests of the datasheet plots."""

import numpy as np
import pytest
from PIL import Image

from baogainstage import plots

PNG_NAMES = [name for name, _, _ in plots.PLOTS]


def write_table(path, names, columns):
    rows = "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows)


def low_pass_db(frequency, gain, corner_hz):
    return 20 * np.log10(gain) - 10 * np.log10(1 + (frequency / corner_hz) ** 2)


def write_corner_files(folder):
    frequency = np.logspace(1, 9, 200)
    time = np.linspace(0, 1.4e-6, 700)
    for corner in plots.CORNERS:
        write_table(folder / f"ac_g8.{corner}.dat", ["frequency", "gain_db"],
                    [frequency, low_pass_db(frequency, 8, 6e6)])
        inp = np.where((time > 200e-9) & (time < 800e-9), 0.35, 0.1)
        write_table(folder / f"step_g2.{corner}.dat", ["time", "v(inp)", "v(out)"],
                    [time, inp, 2 * inp])
    write_table(folder / "step_model.tt.dat", ["time", "v(inp)", "v(out)"],
                [time, inp, 2 * inp])


def write_wakeup_files(folder, falls=(9e-6, 21e-6)):
    time = np.linspace(0, 24e-6, 4801)
    pd = np.zeros_like(time)
    out = np.full_like(time, 1.2)
    for fall, held, final in zip(falls, (1.0, 1.35), (1.2, 0.15)):
        pd[(time > fall - 3e-6) & (time < fall)] = 1.8
        asleep = (time > fall - 3e-6) & (time < fall)
        out[asleep] = held
        awake = (time >= fall) & (time < fall + 9e-6)
        out[awake] = final + (held - final) * np.exp(-(time[awake] - fall) / 0.1e-6)
    inp = out / 8
    for corner in plots.CORNERS:
        write_table(folder / f"wakeup.{corner}.dat", ["time", "v(pd)", "v(inp)", "v(out)"],
                    [time, pd, inp, out])


def write_tt_files(folder):
    frequency = np.logspace(1, 9, 200)
    columns = [low_pass_db(frequency, gain, 48e6 / gain) for gain, _, _ in plots.GAIN_CODES]
    write_table(folder / "ac_gains.tt.dat", ["frequency"] + [name for _, _, name in plots.GAIN_CODES],
                [frequency] + columns)

    frequency = np.logspace(-1, 8, 181)
    vdd_db = 80 - 10 * np.log10(1 + (frequency / 1e4) ** 2)
    vss_db = 85 - 10 * np.log10(1 + (frequency / 1e3) ** 2)
    write_table(folder / "psrr_sweep.tt.dat", ["frequency", "psrr_vdd_db", "psrr_vss_db"],
                [frequency, vdd_db, vss_db])

    frequency = np.logspace(0, 9, 181)
    density = np.sqrt((50e-9) ** 2 * (1 + 1e6 / frequency)) / np.sqrt(1 + (frequency / 6e6) ** 2)
    write_table(folder / "noise_density.tt.dat", ["frequency", "density"], [frequency, density])


@pytest.fixture
def data(tmp_path):
    print(f"writing synthetic bench data in {tmp_path}")
    write_corner_files(tmp_path)
    write_wakeup_files(tmp_path)
    write_tt_files(tmp_path)
    return tmp_path


def run(folder):
    return plots.main(["--data", str(folder), "--out", str(folder / "png")])


def test_plots_are_written(data):
    assert run(data) == 0
    for name in PNG_NAMES:
        path = data / "png" / name
        print(f"checking {path}")
        assert path.read_bytes().startswith(b"\x89PNG")
        with Image.open(path) as image:
            assert image.size == (640, 360)
            assert "baogainstage.plots" in image.text["Description"]


@pytest.mark.parametrize("missing", ["step_g2.ff_hot.dat", "step_model.tt.dat",
                                     "wakeup.ss_cold.dat", "ac_gains.tt.dat",
                                     "psrr_sweep.tt.dat", "noise_density.tt.dat"])
def test_a_missing_file_fails(data, capsys, missing):
    (data / missing).unlink()
    assert run(data) == 1
    assert f"{missing}: no such file" in capsys.readouterr().err
    assert not (data / "png").exists()


def test_a_garbled_file_fails(data, capsys):
    path = data / "psrr_sweep.tt.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(data) == 1
    assert "psrr_sweep.tt.dat: line 6: non-numeric token" in capsys.readouterr().err


def test_a_missing_column_fails(data, capsys):
    path = data / "ac_gains.tt.dat"
    path.write_text(path.read_text().replace("gain4_db", "gain3_db", 1))
    assert run(data) == 1
    assert "no column 'gain4_db'" in capsys.readouterr().err


def test_a_wrong_scale_fails(data, capsys):
    path = data / "noise_density.tt.dat"
    path.write_text(path.read_text().replace("frequency", "time", 1))
    assert run(data) == 1
    assert "scale 'time' where the plot needs 'frequency'" in capsys.readouterr().err


def test_a_single_wakeup_fails(data, capsys):
    write_wakeup_files(data, falls=(9e-6,))
    assert run(data) == 1
    assert "pd falls 1 times where the two wake-up cases need 2" in capsys.readouterr().err
