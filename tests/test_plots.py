"""Tests of the datasheet plots."""

import numpy as np

from baogainstage import plots


def write_corner_files(folder):
    frequency = np.logspace(1, 9, 200)
    time = np.linspace(0, 1.4e-6, 700)
    for corner in plots.CORNERS:
        gain_db = 18 - 10 * np.log10(1 + (frequency / 6e6) ** 2)
        (folder / f"ac_g8.{corner}.dat").write_text(
            "frequency gain_db\n" + "".join(f"{f:.6e} {g:.6e}\n" for f, g in zip(frequency, gain_db)))
        inp = np.where((time > 200e-9) & (time < 800e-9), 0.35, 0.1)
        (folder / f"step_g2.{corner}.dat").write_text(
            "time v(inp) v(out)\n" + "".join(f"{t:.6e} {i:.6e} {2 * i:.6e}\n" for t, i in zip(time, inp)))


def test_plots_are_written(tmp_path):
    write_corner_files(tmp_path)
    assert plots.main(["--data", str(tmp_path), "--out", str(tmp_path / "png")]) == 0
    for name in ("ac_g8.png", "step_g2.png"):
        data = (tmp_path / "png" / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) > 10000


def test_a_missing_corner_fails(tmp_path, capsys):
    write_corner_files(tmp_path)
    (tmp_path / "step_g2.ff_hot.dat").unlink()
    assert plots.main(["--data", str(tmp_path), "--out", str(tmp_path / "png")]) == 1
    assert "step_g2.ff_hot.dat" in capsys.readouterr().err
