# baogainstage

baogainstage is a hard-macro programmable-gain amplifier for the SAR ADC input
path of a microcontroller, on SKY130 1.8 V devices. It amplifies an input of
0 to 0.5 V by 1, 2, 4 or 8 into the ADC's 2 pF sampling capacitor, over a
supply of 1.62 to 1.98 V and -40 to 85 C, with no trim. In power-down it draws
tens of nanoamperes and leaves its output high-impedance, and it wakes up in
well under a microsecond.

```
 inp ──►│+ pga_core ────────────── vo ──[isolation gate]── out ──► ADC (2 pF)
        │  constant-gm bias, two-stage Miller op-amp,  │
 fbx ──►│- Cc + Rz, power-down clamps                   ▼
  ▲                                  pga_ladder: vo ─R─R─R─R─┬─R─R─┬─R─┬─R─ ref
  │   sense gates (no DC current)                   tap1 = vo  tap2  tap4  tap8
  └──────────── one of tap1, tap2, tap4, tap8 ◄── sel[3:0] ◄── pga_ctrl ◄── g1 g0 pd
```

The gain switches sit in the sense path, where no DC current flows, so their
resistance never enters the gain. The ladder runs from the op-amp output to
`ref` with no switch in series, and the untrimmed gain error is set by loop
gain and resistor matching alone. The output pin is joined to the op-amp by an
isolation gate outside the loop, which opens in power-down. The bias core is a
PMOS of the input pair's flavour, length and current density, so the pair's
gm follows 1/R_B and the bandwidth holds across corners.

Both drains of the input pair sit one resistor drop (0.13 to 0.15 V at tt)
below the gates that they feed, the mirror gates and M6's gate, and a matched
current source and sink on each side keep the mirror balanced. The drop grows
at 85 C, where the constant-gm bias raises its current, which keeps the pair
saturated at the bottom of the input range when the fast PMOS meets the slow
NMOS.

## Results

The figures below are the worst over the five sign-off corners. The extracted
column is from `make check` on this revision, where pga_core is its C-only
extraction from the drawn layout and pga_ladder and pga_ctrl are schematics
with estimated wire loads between the blocks. The schematic column is from
`signoff sim` of each bench at the five corners on the revision before the
core was drawn, with every block as transistors, junction areas and estimated
wire loads. No figure comes from a model yet. Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and
ff_hot (1.98 V, 85 C), with resistors and capacitors high on the slow corners
and low on the fast ones.

| Row | Limit | Schematic | Extracted core | Corner (extracted) |
|---|---|---|---|---|
| Closed-loop bandwidth at gain 8 into 2 pF (bw_g8) | at least 4 MHz | 4.82 MHz | 4.56 MHz | ss_hot |
| Settling of a 0.2 to 0.7 V step at gain 2 to 1 mV (settle_g2) | at most 150 ns | 41.6 ns | 45.8 ns | ss_cold |
| Phase margin at gain 1 (pm_g1) | at least 55 deg | 62.2 deg | 62.9 deg | ff_cold |
| Phase margin, worst of the four codes (pm_min) | at least 55 deg | 62.2 deg | 62.9 deg | ff_cold |
| Phase margin of the core alone as a follower (core_pm) | at least 55 deg | | 65.5 deg | ff_cold |
| Wake-up to 1 % of the active output (wakeup) | at most 1.5 us | 0.49 us | 0.56 us | ss_cold |
| Power-down supply current (pd_current) | at most 200 nA | 38.9 nA | 39.1 nA | ff_hot |
| Active supply current (active_current) | at most 1.2 mA | 0.430 mA | 0.430 mA | tt |
| Gain error at gain 8 (gain_error_g8) | at most 1.5 % | 0.71 % | 0.71 % | ff_hot |
| Gain error at gain 8, 30 mismatch samples | at most 1.5 % | 0.88 % | 0.79 % | tt, sample 22 |
| Worst gain error of the four codes, whole circuit (function_tt) | at most 1.5 % | 0.53 % | 0.53 % | tt |
| Worst gain error of the four codes, whole circuit (function) | at most 1.5 % | 0.82 % | 0.83 % | ff_hot |
| Bias start-up after 0.1 us and 20 us supply ramps (startup) | at most 1.5 us | 0.28 us | 0.33 us | ss_cold |
| Held-output droop in power-down (hold_droop) | at most 10 mV | 5.2 mV | 4.6 mV | ff_hot |
| Start-up branch current once running, upper bound (kick) | at most 0.1 uA | 6e-6 uA | 6e-6 uA | ff_hot |
| Isolation gate resistance, 0.15 to 1.35 V (ron_max) | at most 300 Ohm | 254 Ohm | 261 Ohm | ss_cold |
| PSRR at 0.1 Hz, stretch (psrr) | at least 60 dB | 65.3 dB | 65.3 dB | ff_hot, vss |
| Output swing at gain 8 within 5 %, stretch (swing_g8) | at least 1.2 Vpp | 1.37 Vpp | 1.37 Vpp | ss_hot |
| Open-loop DC gain, reported | | 58.4 to 63.4 dB | 58.3 to 63.4 dB | |
| Input offset sigma, 30 samples at tt, reported | | 3.6 mV | 4.1 mV | tt |
| Output noise at gain 8 over the band, from .noise, reported | | 404 to 542 uVrms | 392 to 530 uVrms | |
| Slew rate, smaller of rise and fall, reported | | 23.6 to 48.4 V/us | 21.2 to 43.5 V/us | |
| Core area, reported | | | 6930 um2 (105 x 66 um) | |
| Model agreement, logic bench, flow | | not built yet | not built yet | |

The rows not built yet are listed in `signoff/pending`, which CI prints.
`make crossings` runs the shortest benches at 21 crossings of the
specification's ranges (the skewed processes sf and fs at both supply and
temperature ends, the passives against the transistors, fast and hot at the
low supply), on the schematic before the core was drawn. Every binding and
project row holds there, and *Crossings of the ranges* in doc/ gives the
table. `make mismatch` runs 200 fixed-seed samples of gain_g8: the worst
sample reads 1.09 % at tt and 1.29 % at fs, 1.62 V, 85 C with high
resistance, on the schematic.

The closed-loop response at gain 8 and the gain-2 step at the five corners
were drawn by `make plots` from fresh runs of the ac_g8 and step_g2 benches on
the extracted core.

![Closed-loop response at gain 8](doc/plots/ac_g8.png)

![Output step at gain 2](doc/plots/step_g2.png)

The drawn core, from `layout/pga_core.tcl` (drawn by `layout/plot.py`):

![pga_core layout](doc/plots/pga_core_layout.png)

## Getting started

The project needs ngspice, Magic, netgen and KLayout, the SKY130 kit under
`$PDK_ROOT`, Python 3 with its venv module, and the sign-off command
`signoff`, which judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. The drawn core's own configuration
(`signoff/pga_core.toml`) ends SIGNOFF PASS. Until the model and the logic are
built, the whole amplifier's run ends SIGNOFF OPEN: every item that fails
stands in `signoff/pending`, and the design is not signed off.

`make setup` installs the Python package and its test runner into a virtual
environment under build/, which every other target uses. Draw the core and
run the function bench at tt, which prints the measured gain of each code:

    make setup sim

Run the tests and the whole sign-off of both configurations, then print the
pending list:

    make setup check

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog and logic supply |
| vss | supply | 0 V | ground, substrate |
| ref | input | 0 V | ladder return and signal reference, tied to the ADC's quiet ground |
| inp | input | 0 to 0.5 V | signal input |
| out | output | 0.15 to 1.35 V | amplified output, high-impedance when pd = 1 |
| g1, g0 | input | logic | gain code 00, 01, 10, 11 for gains 1, 2, 4, 8 (static) |
| pd | input | logic | 1 = power-down (static) |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE with the reason for each size |
| benches/ | plain ngspice testbenches, one a figure group |
| baogainstage/ | gm/ID tables, the sizing procedure and the waveform measurements |
| layout/ | the Magic script that draws pga_core, and its plot script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design review, design failures and the crossing runs |

Other targets: `make tables` and `make sizing` build the gm/ID tables and
print a summary of the two-stage Miller sizing (`python3 -m
baogainstage.sizing --verbose` prints every table), `make layout` draws the
core into build/layout/pga_core.gds, `make sim BENCH=step_g2 CORNER=ss_cold`
runs one bench at one corner, `make crossings` runs the shortest benches at
the crossings of the specification's ranges, and `make mismatch` runs the
long mismatch run. `make plots` redraws the plots in doc/plots.
