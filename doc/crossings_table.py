"""Crossings table from the logs of make crossings"""

import argparse
import re
import sys
from pathlib import Path

COLUMNS = (
    ("ac_g8", "bw_mhz", "bw_g8 (MHz)", "{:.2f}"),
    ("ac_g8_ends", "bw_low_mhz", "bw_g8 at out 0.15 V (MHz)", "{:.2f}"),
    ("ac_g8_ends", "bw_high_mhz", "bw_g8 at out 1.35 V (MHz)", "{:.2f}"),
    ("step_g2", "settle_ns", "settle_g2 (ns)", "{:.1f}"),
    ("loop_g1", "pm_deg", "pm_g1 (deg)", "{:.1f}"),
    ("loop_g1", "pm_min_deg", "pm_min (deg)", "{:.1f}"),
    ("loop_g1", "dc_gain_db", "dc_gain (dB)", "{:.1f}"),
    ("gain_g8", "error_pct", "gain_error_g8 (%)", "{:.2f}"),
    ("gain_g8", "worst_sample_pct", "worst of 30 samples (%)", "{:.2f}"),
    ("function", "error_pct", "function (%)", "{:.2f}"),
    ("wakeup", "settle_us", "wakeup (us)", "{:.3f}"),
    ("wakeup", "hold_droop_mv", "hold_droop (mV)", "{:.2f}"),
    ("startup", "start_us", "startup (us)", "{:.3f}"),
    ("startup", "kick_ua", "kick (uA)", "{:.1e}"),
    ("isolation", "ron_max_ohm", "ron_max (Ohm)", "{:.0f}"),
    ("swing_g8", "swing_vpp", "swing_g8 (Vpp)", "{:.2f}"),
    ("noise_g8", "noise_uvrms", "noise_g8 (uVrms)", "{:.0f}"),
    ("supply", "active_ma", "active (mA)", "{:.3f}"),
    ("model", "bw_error_pct", "model bw_error (%)", "{:.1f}"),
)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?=,|$)")


def read_log(path, bench, corner):
    """Return the figures that one bench printed at one corner."""
    figures = {}
    for line in path.read_text().splitlines():
        if line.startswith(f"{bench} {corner} mismatch:"):
            worst = re.search(rf"error_pct={NUMBER}\.\.({NUMBER})", line)
            if worst:
                figures["worst_sample_pct"] = float(worst.group(1))
        elif line.startswith(f"{bench} {corner}:"):
            figures.update((name, float(value)) for name, value in FIGURE.findall(line))
    return figures


def table(logs, corners):
    rows = []
    for corner in corners:
        row = [corner]
        for bench, name, _, form in COLUMNS:
            path = logs / f"{bench}.{corner}.log"
            if not path.exists():
                raise SystemExit(f"crossings_table: missing {path}")
            figures = read_log(path, bench, corner)
            if name not in figures:
                raise SystemExit(f"crossings_table: {path} has no {name}")
            row.append(form.format(figures[name]))
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", default="build/crossings", type=Path)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    rows = table(args.logs, args.corners)
    print(".. csv-table::")
    print("   :header: " + ", ".join(['"Crossing"'] + [f'"{title}"' for _, _, title, _ in COLUMNS]))
    print()
    for row in rows:
        print("   " + ", ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
