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

## Results

All figures are from the whole sign-off run of this revision on the schematic
(every block as transistors, with junction areas and estimated wire loads),
made by `make check`; none comes from a model or an extracted layout yet. The
worst corner is named. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with
resistors and capacitors high on the slow corners and low on the fast ones.

| Row | Limit | Worst (schematic) | Corner |
|---|---|---|---|
| Closed-loop bandwidth at gain 8 into 2 pF (bw_g8) | at least 4 MHz | 4.90 MHz | ss_hot |
| Settling of a 0.2 to 0.7 V step at gain 2 to 1 mV (settle_g2) | at most 150 ns | 33.6 ns | ss_cold |
| Phase margin at gain 1 (pm_g1) | at least 55 deg | 63.7 deg | ff_cold |
| Phase margin, worst of the four codes (pm_min) | at least 55 deg | 63.7 deg | ff_cold |
| Wake-up to 1 % of the active output (wakeup) | at most 1.5 us | 0.46 us | ss_cold |
| Power-down supply current (pd_current) | at most 200 nA | 38.8 nA | ff_hot |
| Active supply current (active_current) | at most 1.2 mA | 0.392 mA | tt |
| Gain error at gain 8 (gain_error_g8) | at most 1.5 % | 0.56 % | ss_hot |
| Gain error at gain 8, 30 mismatch samples | at most 1.5 % | 0.65 % | tt, sample 17 |
| Worst gain error of the four codes, whole circuit (function_tt) | at most 1.5 % | 0.56 % | tt |
| Worst gain error of the four codes, whole circuit (function) | at most 1.5 % | 1.00 % | ff_hot |
| Bias start-up after 0.1 us and 20 us supply ramps (startup) | at most 1.5 us | 0.16 us | ss_cold |
| Held-output droop in power-down (hold_droop) | at most 10 mV | 4.3 mV | ff_hot |
| Start-up branch current once running (kick) | at most 0.1 uA | 3e-6 uA | ff_hot |
| Isolation gate resistance, 0.15 to 1.35 V (ron_max) | at most 300 Ohm | 251 Ohm | ss_cold |
| PSRR at 0.1 Hz, stretch (psrr) | at least 60 dB | 41.4 dB, missed | ff_hot |
| Output swing at gain 8 within 5 %, stretch (swing_g8) | at least 1.2 Vpp | 1.34 Vpp | ss_hot |
| Open-loop DC gain, reported | | 61.5 to 65.2 dB | |
| Input offset sigma, reported | | 3.6 mV | tt, 30 samples |
| Output noise at gain 8 over the band, from .noise, reported | | 302 to 456 uVrms | |
| Slew rate, smaller of rise and fall, reported | | 23.9 to 55.6 V/us | |
| Model agreement, logic bench, flow, core area | | not built yet | |

The rows that are not met or not built yet are listed in `signoff/pending`,
which CI prints. Outside the five corners, at the crossing of the fast
process, 85 C and 1.62 V, the function row misses by a hair (1.502 %), as
*Crossings of the ranges* in doc/ records.

The closed-loop response at gain 8 and the gain-2 step at the five corners
were drawn by `make plots` from fresh runs of the ac_g8 and step_g2 benches on
the schematic.

![Closed-loop response at gain 8](doc/plots/ac_g8.png)

![Output step at gain 2](doc/plots/step_g2.png)

## Getting started

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with
pip, and the sign-off command `signoff`, which judges every row of the
specification. Only a run whose last line reads SIGNOFF PASS is signed off.
Until the layout, the model and the logic are built, the run ends SIGNOFF
OPEN: every row that fails stands in `signoff/pending`, and the design is not
signed off.

Run the function bench at tt, which prints the measured gain of each code:

    make setup sim

Run the tests and the whole sign-off, then print the pending list:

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
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design review, design failures and the crossing runs |

Other targets: `make tables` and `make sizing` build the gm/ID tables and
print the two-stage Miller first cut, `make sim BENCH=step_g2 CORNER=ss_cold`
runs one bench at one corner, and `make crossings` runs the shortest benches
at the crossings of the specification's ranges. `make plots` redraws the
plots in doc/plots.
