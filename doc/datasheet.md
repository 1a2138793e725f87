# baogainstage datasheet

baogainstage is a hard-macro programmable-gain amplifier for the SAR ADC
input path of a microcontroller, on SKY130 1.8 V devices. It amplifies an
input of 0 to 0.5 V by 1, 2, 4 or 8 into the ADC's 2 pF sampling capacitor,
untrimmed, over a supply of 1.62 to 1.98 V and -40 to 85 C. In power-down it
draws about 40 nA and leaves its output high-impedance, and it settles within
0.6 us of waking.

## Block diagram

```
 inp ──►│+ pga_core ────────────── vo ──[isolation gate]── out ──► ADC (2 pF)
        │  constant-gm bias, two-stage Miller op-amp,  │
 fb  ──►│- Cc + Rz, power-down clamps                   ▼
  ▲                             pga_ladder: vo ─8R─┬─4R─┬─2R─┬─R─┬─R─ ref
  │   sense gates (no DC current)          tap1 = vo  tap2 tap4 tap8 tap16
  └──────────── one of tap1, tap2, tap4, tap8 ◄── sel[3:0] ◄── pga_ctrl ◄── g1 g0 pd
```

The op-amp is a two-stage Miller amplifier with a PMOS input pair, biased by
a constant-gm beta multiplier, so its gain-bandwidth product follows
1/(R_B Cc) across corners. Cc is sized for the bottom of the output range,
where the output device M6 leaves saturation and its gate-drain capacitance
adds to Cc: with out at 0.15 V the gain-8 bandwidth at ss_hot is 4.26 MHz
against 4.97 MHz with out at 0.8 V (bw_g8_low_out and bw_g8 in `make check`
of 2026-12-26), and 4.14 MHz on the whole macro. At the crossing fs, 1.62 V,
85 C with high resistance it falls to 3.13 MHz with out at 0.15 V, below
4 MHz, where the input pair also runs short of drain voltage (*Crossings of
the ranges*). The feedback ladder of sixteen equal res_high_po
units runs from the op-amp output vo to ref with no switch in series. A
transmission gate connects the selected tap to the inverting input, which
draws no DC current, so the switch resistance never enters the gain. The pin
out is joined to vo by an isolation gate outside the loop. pga_ctrl decodes
the gain code, forces every select low in power-down and drives the
power-down clamps.

| Block | Contents | View in the amplifier's runs |
|---|---|---|
| pga_core | bias, both op-amp stages, Cc and Rz, power-down clamps, isolation gate | C-only extraction of the drawn layout (8798 um2, 133.3 x 66 um) |
| pga_ladder | sixteen units of two 5.73 x 13.2 um res_high_po halves, four sense gates | RC extraction of the drawn layout (17395 um2, 239.3 x 72.7 um) |
| pga_ctrl | decoder and power-down drivers, 10 sky130_fd_sc_hd cells | the routed netlist of the OpenROAD flow with its extracted wire loads |

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog and logic supply |
| vss | supply | 0 V | ground and substrate |
| ref | input | 0 V | ladder return and signal reference, tie to the ADC's quiet ground |
| inp | input | 0 to 0.5 V | signal input |
| out | output | 0.15 to 1.35 V | amplified output, high-impedance when pd = 1 |
| g1, g0 | input | logic | gain code 00, 01, 10, 11 for gains 1, 2, 4, 8 (static) |
| pd | input | logic | 1 = power-down (static) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Load on out | 2 pF (the ADC's sampling capacitor) |
| Source impedance of inp | 1 kOhm, as in every characterisation run |
| Gain code and pd | static while a conversion is sampled |

## Using the amplifier

Set g1 and g0 for the gain and hold them while the ADC samples. The output
is the input times the gain, referred to ref, so tie ref to the same quiet
ground as the ADC. The ladder's current returns through ref, so every ohm in
series with it, the macro's own 6.4 Ohm of wire included, lowers the gain, by
about 0.03 % an ohm at gain 8 at ff_hot (macro_gain_g8 with the macro's
route at 24.2 and at 6.4 Ohm, *The ref route of the drawn macro*); keep the
wire from the pin to that ground short and wide.

Change the code only between conversions. The settling row settle_g2 is an
input step at a fixed code (gain 2), and a change of code can take longer.
A change from gain 1 to gain 8 takes longer than 150 ns to settle to 1 mV
at every sign-off corner except ff_cold. On the whole extracted macro with inp at 0.1 V, out moves from 0.10 to
0.79 V and settles within 1 mV of its new value in 159 ns at tt, 197 ns at
ss_cold, 227 ns at ss_hot, 181 ns at ff_hot and 104 ns at ff_cold. Changes
from gain 8 to 1, 1 to 2, 2 to 4 and 4 to 2 settle within 63 ns at the same
five corners. These figures come from runs by hand of 2026-12-26, with g1
and g0 switched by 1 ns edges every 2 us.

With pd = 1 the bias, both stages and the ladder current are off, the
isolation gate opens, and out keeps the charge that the ADC left on it. As
the gate opens, out steps, and the held value then droops. The largest
steps are near the ends of the output range, and the droop is largest near
the top of the range with fast transistors at 85 C. The table gives runs by
hand of the whole extracted macro at gain 8, with pd driven through a
sky130_fd_sc_hd__buf_2 (2026-12-26). The step is the change of out from 5 ns
before pd's 50 % point to 0.2 us after it. The droop is taken over the
microsecond after the step (0.2 to 1.2 us after pd rises) and over the last
of three microseconds in power-down, with out held near 1.35 V, where it is
largest at every corner.

| Corner | Step from 0.14 V (mV) | Step from 0.99 V (mV) | Step from 1.35 V (mV) | Droop from 1.35 V, first us (mV) | Droop from 1.35 V, last us (mV) |
|---|---|---|---|---|---|
| tt | -27.3 | +16.8 | +19.2 | -0.85 | -0.10 |
| ss_cold | -24.5 | -4.8 | +26.9 | -1.20 | -0.01 |
| ss_hot | -25.7 | +19.9 | +4.4 | -1.81 | -0.59 |
| ff_cold | -35.8 | +8.5 | +31.6 | -0.34 | -0.01 |
| ff_hot | -33.4 | +23.4 | +8.5 | -5.75 | -5.57 |
| ff, 1.62 V, 85 C, low resistance | -25.3 | +21.8 | -22.2 | -5.99 | -5.66 |

The levels are nominal. They are the outputs for inp at 17.5, 123.75 and
168.75 mV, and the held values lie up to 24 mV below them (ff_hot). The row
hold_droop takes the same last microsecond on the amplifier with pga_ctrl
from its netlist and pd from a source with a 1 ns edge, with out held near
1.0 V and 1.35 V. It reads 4.48 mV at the sign-off corners and 5.33 mV at
the crossings (`signoff run signoff/baogainstage.toml` and `make
crossings`), less than the whole macro's 5.57 mV at ff_hot above.

Note that the held value is not kept through wake-up. When pd falls, the isolation gate closes at
once, while the bias is still starting and the ladder holds vo at ref, so
out first drops toward ref for 0.1 to 0.3 us and then slews to its final
value. The wake-up time in the table counts from pd's 50 % point to within
1 % of the final value, and includes this dip.

![Wake-up at gain 8](plots/wakeup.png)

## Electrical characteristics

Every row of the specification and the project's own rows are below, with
the least, typical (tt) and greatest figure over the five sign-off corners,
the corner of the worst figure, and its source. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V,
-40 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at the
slow corners and low at the fast ones.

The figures come from `signoff run` of the four configurations
(signoff/baogainstage.toml, pga_core.toml, pga_ladder.toml and
baogainstage_macro.toml) in `make check` on the revision that carries this
table, and the table was written from their reports by
`python3 doc/datasheet_table.py`. Source "extracted" means the whole
amplifier as transistors with pga_core from its C-only extraction, pga_ladder
from its extraction with wire resistance, pga_ctrl from its routed netlist
and the wires between the blocks as loads in circuits/pga_top.spice. Sign-off
labels these rows "on the schematic" because pga_ctrl enters as a netlist and
not as a drawn cell. Source "extracted whole macro" is the drawn macro
extracted with wire resistance as one cell. The mismatch rows list their 30
fixed-seed samples at tt, and offset_sigma is the sigma of the same 30
samples. Rows marked stretch or reported gate nothing. Every row is met
except the project row pm_min, which gain 2 misses (Open items).

<!-- rows: generated by doc/datasheet_table.py, do not edit -->
| Row | Limit | Min | Typ | Max | Worst at | Source |
|---|---|---|---|---|---|---|
| Closed-loop -3 dB bandwidth at gain 8 into 2 pF (bw_g8) | at least 4 MHz | 4.97 | 7.07 | 10.7 | ss_hot | extracted |
| Settling of a 0.2 V to 0.7 V output step at gain 2 to 1 mV (settle_g2) | at most 150 ns | 65.8 | 76 | 87.4 | ss_hot | extracted |
| Phase margin at gain 1 into 2 pF, input at 0.3 V (pm_g1) | at least 55 deg | 61.8 | 69.3 | 74.1 | ff_cold | extracted |
| Output within 1 % of final value after PD is deasserted (wakeup) | at most 1.5 us | 0.271 | 0.411 | 0.652 | ss_cold | extracted |
| Supply current in power-down (pd_current) | at most 200 nA | 39.7 | 39.7 | 39.7 | ff_hot | extracted |
| Supply current when active (active_current) | at most 1.2 mA | 0.466 | 0.466 | 0.466 | tt | extracted |
| Gain error at gain 8 (gain_error_g8) | at most 1.5 % | 0.3 | 0.344 | 1.11 | ff_hot | extracted |
| Gain error at gain 8, fixed-seed mismatch samples (gain_error_g8_mismatch) | at most 1.5 % | 0.0534 |  | 0.531 | tt sample 26 | extracted |
| Worst gain error over codes 1, 2, 4 and 8, whole circuit with its logic (function_tt) | at most 1.5 % | 0.367 | 0.367 | 0.367 | tt | extracted |
| Worst gain error over codes 1, 2, 4 and 8, whole circuit with its logic (function) | at most 1.5 % | 0.315 | 0.367 | 1.23 | ff_hot | extracted |
| Bias start-up after a fast and a slow supply ramp (startup) | at most 1.5 us | 0.0322 | 0.0365 | 0.0929 | ss_cold | extracted |
| Model against transistors, closed-loop bandwidth at gain 8 (model_bw_g8) | at most 15 % | 0.117 | 1.28 | 4.21 | ff_hot | model against extracted |
| Self-checking and reset failures of the control logic (logic_bench) | at most 0 | 0 | 0 | 0 | every input | RTL (Icarus) |
| Routing and DRC violations of the control logic (flow_violations) | at most 0 | 0 | 0 | 0 | whole block | routed layout (OpenROAD) |
| Worst slack at the slow and fast corners with a 5 % derate (flow_slack) | at least 0 ns | 4.04 | 4.04 | 4.04 | slow and fast Liberty | routed layout (OpenROAD) |
| PSRR at 0.1 Hz, the smaller of VDD and VSS injection, at gain 8 with inp at 0.1 V (psrr) | at least 60 dB, stretch | 65.4 | 69.8 | 70.7 | ff_hot | extracted |
| Output swing at gain 8 within 5 % error (swing_g8) | at least 1.2 Vpp, stretch | 1.4 | 1.61 | 1.82 | ss_hot | extracted |
| Open-loop DC gain (reported) (dc_gain) | reported | 56.2 | 66.2 | 67.4 |  | extracted |
| Input offset sigma (reported) (offset_sigma) | reported | 1.66 | 1.66 | 1.66 |  | extracted |
| Output noise at gain 8 over the closed-loop band, from .noise (reported) (noise_g8) | reported | 227 | 282 | 309 |  | extracted |
| Slew rate, the smaller of rise and fall (reported) (slew) | reported | 16.4 | 23 | 34.1 |  | extracted |
| Area of the drawn core (reported) (core_area) | reported | 8798 | 8798 | 8798 |  | drawn layout |
| Closed-loop -3 dB bandwidth at gain 8 into 2 pF with out at 0.15 V, the bottom of the output range (bw_g8_low_out) | at least 4 MHz | 4.26 | 6.14 | 9.48 | ss_hot | extracted |
| Closed-loop -3 dB bandwidth at gain 8 into 2 pF with out at 1.35 V, the top of the output range (bw_g8_high_out) | at least 4 MHz | 4.93 | 7.1 | 10.8 | ss_hot | extracted |
| Phase margin, the worst of gains 1, 2, 4 and 8 (pm_min) | at least 55 deg | 47.1 | 52.4 | 56.4 | ff_cold | extracted |
| Change of the held output in the 1 us before pd falls, the last of three in power-down, out near 1.0 V and 1.35 V (hold_droop) | at most 10 mV | 0.0671 | 0.166 | 4.48 | ff_hot | extracted |
| Start-up branch current once the core runs (kick) | at most 0.1 uA | 1.6e-06 | 1.9e-06 | 5.8e-06 | ff_hot | extracted |
| Isolation gate on-resistance from 0.15 to 1.35 V (ron_max) | at most 300 Ohm | 33 | 57.7 | 261 | ss_cold | extracted |
| Gain error at gain 8 of the model fitted at the corner (model_gain_error_g8) | at most 1.5 % | 0.31 | 0.359 | 1.16 | ff_hot | model |
| Model against transistors, closed-loop bandwidth at gain 8, with the feedback lag fitted (model_bw_g8_tight) | at most 10 % | 0.117 | 1.28 | 4.21 | ff_hot | extracted |
| Output noise at gain 8 over the closed-loop band, from .noise (noise_g8_max) | at most 350 uVrms | 227 | 282 | 309 | ff_hot | extracted |
| Input offset sigma over the fixed-seed mismatch samples (offset_sigma_max) | at most 2 mV | 1.66 | 1.66 | 1.66 | tt, sigma of 30 samples | extracted |
| Supply current when active, against the core's own budget (active_current_max) | at most 0.5 mA | 0.466 | 0.466 | 0.466 | tt | extracted |
| Errors of the platform's stock power grid over the macro in a small SoC top (soc_grid_errors) | at most 0 | 0 | 0 | 0 | one placement | LEF in an SoC top (OpenROAD) |
| Detailed-route violations of the small SoC top (soc_route_violations) | at most 0 | 0 | 0 | 0 | one placement | LEF in an SoC top (OpenROAD) |
| Macro pins that no routed shape of their net touches in the small SoC top (soc_unconnected_pins) | at most 0 | 0 | 0 | 0 | one placement | LEF in an SoC top (OpenROAD) |
| Phase margin of pga_core as a unity-gain follower into 2 pF, input 0.3 V through 1 kOhm, extracted (core_pm) | at least 55 deg | 67 | 74.3 | 79.3 | ff_cold | extracted core alone |
| Error of the gain-8 tap's division against 1/8, pga_ladder alone, extracted, fixed-seed mismatch samples (gain_error_g8_ladder) | at most 1.5 % | 3.1e-03 |  | 0.311 | tt sample 3 | extracted ladder alone |
| Error of the gain-8 tap's division against 1/8, pga_ladder alone, extracted, fixed-seed mismatch samples, held to the ladder's budget (gain_error_g8_ladder_budget) | at most 0.5 % | 3.1e-03 |  | 0.311 | tt sample 3 | extracted ladder alone |
| Closed-loop -3 dB bandwidth at gain 8 into 2 pF, whole macro extracted (macro_bw_g8) | at least 4 MHz | 4.93 | 7.01 | 10.6 | ss_hot | extracted whole macro |
| Closed-loop -3 dB bandwidth at gain 8 into 2 pF on the whole macro, with the margin that gain 16 needs (macro_bw_g8_margin) | at least 4.2 MHz | 4.93 | 7.01 | 10.6 | ss_hot | extracted whole macro |
| Closed-loop -3 dB bandwidth at gain 8 into 2 pF on the whole macro with out at 0.15 V, the bottom of the output range (macro_bw_g8_low_out) | at least 4 MHz | 4.14 | 5.96 | 9.2 | ss_hot | extracted whole macro |
| Closed-loop -3 dB bandwidth at gain 8 into 2 pF on the whole macro with out at 1.35 V, the top of the output range (macro_bw_g8_high_out) | at least 4 MHz | 4.88 | 7.03 | 10.7 | ss_hot | extracted whole macro |
| Gain error at gain 8 on the whole macro, output 0.15 V to 1.35 V, ref held at its pin (macro_gain_error_g8) | at most 1.5 % | 0.134 | 0.203 | 1.18 | ff_hot | extracted whole macro |
<!-- end of rows -->

![Closed-loop response at all four gains](plots/ac_gains.png)

![Closed-loop response at gain 8 over the corners](plots/ac_g8.png)

![Output step at gain 2 over the corners](plots/step_g2.png)

![PSRR against frequency](plots/psrr.png)

![Output noise density at gain 8](plots/noise_g8.png)

The -3 dB frequencies at tt are 50.5, 41.7, 19.3 and 7.07 MHz at gains 1,
2, 4 and 8. PSRR at gain 8 falls from 70 dB (vdd) and 70 dB (vss) at 0.1 Hz
to 51 dB and 36 dB at 1 MHz. The noise density at gain 8 is 553 nV/sqrt(Hz) at 1 kHz
and 116 nV/sqrt(Hz) at 1 MHz, where flicker noise has given way to the
pair's, the mirror's and the ladder's thermal noise. These readings come from `make plots`
on the revision that carries this datasheet. ngspice's .noise gives the
noise of the linearised circuit, so the noise row is an estimate.

The psrr row and the plot are taken at gain 8 on the amplifier with
pga_ctrl from its netlist (source "extracted"). At ff_hot, PSRR at 0.1 Hz is
lower at gain 1 and lower again on the whole macro, which misses the 60 dB
stretch target there at gains 1 and 8. The table gives the smaller of vdd
and vss injection, referred to the input, from runs by hand of the psrr deck
of 2026-12-26 with the gain, the input and the view changed. The worst
figure at ff_hot, 53.9 dB at gain 1, is with vss injected, and vdd gives
59.1 dB there. The psrr deck itself reads 59.3 dB at ff, 1.62 V, 85 C with
low resistance. The cause of the whole macro's lower figure has not been
traced yet, and the target stands in signoff/pending.

| View, gain, inp | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff, 1.62 V, 85 C, low resistance |
|---|---|---|---|---|---|---|
| amplifier, gain 1, 0.3 V | 72.7 | 74.1 | 71.3 | 73.5 | 61.2 | 67.8 |
| whole macro, gain 8, 0.1 V | 66.9 | 68.4 | 64.3 | 68.8 | 59.5 | 57.4 |
| whole macro, gain 1, 0.3 V | 64.9 | 65.8 | 66.0 | 63.5 | 53.9 | 57.8 |

Gain 2 is the least stable code. Its tap sits in the middle of the ladder,
where the tap's resistance into the capacitance at fb is largest, and in a
run of the loop_g1 deck at ff_cold with the phase of fb over out printed
(by hand, 2026-12-26) the tap lags out by 23 deg at the 28.6 MHz gain-2
crossover. loop_g1 reads a gain-2 phase margin of 47.1 deg at ff_cold and
52.4 deg at tt (`make check` of 2026-12-26), under the 55 deg of the project
row pm_min, which stands in signoff/pending. On the gain-2 step of step_g2
this shows as an overshoot of up to 16.4 % (ff_cold), within the settling
row. Gains 1, 4 and 8 keep at least 59.3, 65.1 and 78.5 deg at every corner
and crossing (*Crossings of the ranges*).

## Behavioural model

model/baogainstage.va is a Verilog-A model with the amplifier's pins. It
holds a transconductance that saturates at I5 into a node of capacitance Cc,
an output resistance that sets A0, a second pole, output limits, the
ladder's feedback factor from g1 and g0, and an output that opens in
power-down. The model bench fits its parameters at each corner from runs of
the extracted core and the ladder, then runs the ac_g8 deck on the model and
on the transistors. doc/model.rst gives the equations and the fit. The
fitted figures below come from the model bench in `make check`.

<!-- model: generated by doc/datasheet_table.py, do not edit -->
| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A0 (dB) | 66.8 | 67.1 | 65.2 | 68.1 | 56.7 |
| GBW (MHz) | 45.7 | 36.1 | 33.0 | 66.3 | 46.5 |
| p2 (MHz) | 168 | 135 | 167 | 166 | 190 |
| Cc (pF) | 1.585 | 1.779 | 1.779 | 1.401 | 1.401 |
| large-step slew (V/us) | 36.5 | 23.6 | 28.0 | 46.5 | 34.2 |
| I5 (uA) | 57.8 | 41.9 | 49.8 | 65.1 | 47.9 |
| Vos (mV) | -0.42 | -0.36 | -0.49 | -0.35 | -1.41 |
| vlo (V) | 0.003 | 0.001 | 0.004 | 0.002 | 0.006 |
| vhi (V) | 1.778 | 1.597 | 1.599 | 1.955 | 1.953 |
| beta8 | 0.12500 | 0.12500 | 0.12500 | 0.12499 | 0.12499 |
| bw_g8, transistors (MHz) | 7.07 | 5.44 | 4.97 | 10.73 | 7.23 |
| bw_g8, model (MHz) | 6.98 | 5.46 | 4.98 | 10.46 | 6.93 |
| bw_error (%) | 1.28 | 0.39 | 0.12 | 2.55 | 4.21 |
| step_g2 slew, transistors (V/us) | 23.0 | 20.6 | 16.4 | 34.1 | 18.9 |
| step_g2 slew, model (V/us) | 28.6 | 19.4 | 21.6 | 37.7 | 26.7 |
| settle_g2, transistors (ns) | 76.0 | 71.6 | 87.4 | 65.8 | 74.2 |
| settle_g2, model (ns) | 53.0 | 67.9 | 70.7 | 39.0 | 47.4 |
| gain error at gain 8, model (%) | 0.36 | 0.35 | 0.44 | 0.31 | 1.16 |
<!-- end of model -->

The model's bandwidth at gain 8 agrees with the transistors' within 4.3 % at
the five corners, against the specification's 15 % and a project row of
10 %. The model carries the lag of fb behind vo (the tap's resistance into
the capacitance at fb) as one pole, fitted at each corner from a closed-loop
run of the transistors; without it the redesigned core's larger input pair
took the error to 16.4 % at ff_cold (*Model bandwidth outside 15 % after the
larger input pair* in doc/failures/). Its slew limit is taken from a
large step at gain 1, and its tanh steers more softly than the input pair,
so on the gain-2 step its slew and settling differ from the transistors'.
Take settling times from the transistor rows, not from the model.

![Gain-2 step of the transistors and the model at tt](plots/step_model.png)

## Control logic

rtl/pga_ctrl.sv is synthesisable SystemVerilog. Two Icarus testbenches in
tests/rtl check it: one compares every code of g1, g0 and pd with equations
written in the bench, and one holds pd high with g1 and g0 at 0, 1, x and z
and fails on any unknown output. The stock OpenROAD flow routes it on
sky130hd (`flow/run.sh`) with a virtual clock, 2 ns input and output delays,
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a 5 %
derate and the core's gate loads on pdo (0.42 pF) and pdob (0.1 pF). The two
power-down drivers (inv_4 and inv_8) are instantiated in the RTL and kept,
and port buffering is off, so the drivers that the flow timed are the ones
that drive the core. `make ctrl` types the routed netlist out into SPICE with
flow/write_spice.py and runs both testbenches on the routed gates. The
figures below come from the flow bench in `make check`.

<!-- flow: generated by doc/datasheet_table.py, do not edit -->
| Figure | Value |
|---|---|
| routed DRC violations | 0 |
| antenna violations | 0 |
| unrouted nets | 0 |
| setup slack, slow corner (ns) | 4.82 |
| hold slack, slow corner (ns) | 4.15 |
| setup slack, fast corner (ns) | 5.46 |
| hold slack, fast corner (ns) | 4.04 |
<!-- end of flow -->

## Crossings and mismatch

The five sign-off corners are not the worst case for every row, so the
shortest benches also run at 21 crossings of the ranges with `make
crossings`: the skewed processes sf and fs at both supply and temperature
ends with the passives both high and both low, the passives against the
transistors at ss and ff, and fast and hot at the low supply. *Crossings of
the ranges* in doc/ gives the table and the run that made it. `make
mismatch` runs 200 fixed-seed samples of gain_g8 at tt and at fs, 1.62 V,
85 C with high resistance, and the same document gives their figures.

## Layout

![baogainstage macro layout](plots/baogainstage_layout.png)

The macro is 241.5 x 152.7 um (36877 um2). layout/baogainstage.tcl places
the three blocks and routes between them, and writes the GDS and the LEF
abstract, build/layout/baogainstage.gds and .lef. The ladder spans the top,
pga_core stands below its middle with its fb riser under the ladder's fb
stub, and the routed pga_ctrl sits at the bottom left. Each net between the
blocks crosses the channel under the ladder on its own met4 track, and ref,
which carries the ladder's current, in a lane 1.85 um wide of met4 doubled by
met3 wherever met3 is free, with via3 over each overlap. `signoff extract`
of the macro and of the ladder (2026-12-26) gives 6.4 Ohm from the pin to the
ladder's bottom resistor, 3.1 Ohm of it inside the ladder. The
supplies run as four met4 straps 2 um wide over the whole height, vss and
vdd in the lane left of the ladder's cross-overs and vdd and vss in the lane
right of them. Stacked vias join the core's and the ladder's met1 rails to
every strap of their net, and a met3 jumper at the control block's left edge
joins each of its met5 straps to its strap. The whole macro is clean in
Magic and KLayout DRC, matches circuits/baogainstage.spice in netgen LVS
(172 devices, 8 ports), and its LEF passes the size, pin and cover checks of
`signoff run signoff/baogainstage_macro.toml`.

<!-- pins: generated by layout/pin_table.py, do not edit -->
| Pin | Direction | Use | Layer | Edge | Position (um) |
|---|---|---|---|---|---|
| vdd | inout | power | met4 | bottom to top | x 4.60 to 6.60 |
| vdd | inout | power | met4 | bottom to top | x 233.90 to 235.90 |
| vss | inout | ground | met4 | bottom to top | x 1.00 to 3.00 |
| vss | inout | ground | met4 | bottom to top | x 237.50 to 239.50 |
| ref | input | analog | met3 | left | y 68.05 to 69.90 |
| inp | input | analog | met3 | left | y 67.30 to 67.70 |
| out | output | analog | met3 | right | y 30.80 to 31.20 |
| g1 | input | signal | met3 | left | y 21.54 to 21.94 |
| g0 | input | signal | met3 | left | y 25.62 to 26.02 |
| pd | input | signal | met3 | left | y 29.70 to 30.10 |
<!-- end of pins -->

To place the macro, run `make setup layout` and take
build/layout/baogainstage.gds and build/layout/baogainstage.lef into your
floorplan, with rtl/baogainstage.sv as its black box for synthesis and lint
(the port ref is a SystemVerilog keyword and is written `\ref `). The LEF is
a CLASS BLOCK with its origin at the lower left corner. Place it in R0, R180,
MX or MY with the right edge toward the ADC, so that the wire from out to the
sampling capacitor stays short, and the left edge toward the signal source
and the logic that drives g1, g0 and pd. Keep inp and ref away from digital
wiring, and run ref to the ADC's ground as its own wire.

The sky130hd platform's stock grid ($FLOW_HOME/platforms/sky130hd/pdn.tcl)
powers the macro unchanged. Its macro grid joins a macro's met4 power pins to
the core grid's horizontal met5 stripes, which cross each strap with one of
its own net every 27.2 um, so each strap gets five or six vias. Join the macro's supplies to
the grid's nets before you source the script:

    add_global_connection -net VDD -inst_pattern {^pga$} -pin_pattern {^vdd$} -power
    add_global_connection -net VSS -inst_pattern {^pga$} -pin_pattern {^vss$} -ground

A rotated placement (R90 and its kin) lays the straps along the met5 stripes
and is not powered by that grid. The LEF obstructs each layer over the extent
of its own shapes, with the pins cut out. That covers met3 over the whole
macro, met4 over everything but the straps, met1 and met2 only up to
y = 113.5 um, and met5 only around the control block's own straps (x 9.1 to
61, y 19.0 to 34.6). Keep met1 and met2 wiring off the ladder's resistors
above y = 113.5 um by a routing blockage of your own. The grid cuts the met5
stripe that passes just below that obstruction short of the left vdd strap,
which costs that strap one via.

The soc bench of signoff/baogainstage.toml is such a placement. flow/soc/
holds a top with three flip-flops of sky130_fd_sc_hd driving g1, g0 and pd
and the macro at (60, 50) um on a 340 x 260 um die, with its analog pins on
the die's edge. Yosys synthesises it against the black box, and
flow/soc/place_route.tcl fixes the macro, sources the platform's tapcell and
pdn scripts unchanged, places the pins and the flip-flops and routes. It
prints three figures, each held at 0 by a project row:

| Figure | Run of 2026-12-25 |
|---|---|
| power-grid errors (pdngen, and check_power_grid on VDD and VSS) | 0 |
| detailed-route violations | 0 |
| macro pins that no routed shape of their net touches | 0 |

The run is `signoff sim signoff/baogainstage.toml soc`. The macro as it was
drawn before, with its supplies as met5 stubs at the left edge, gives 3, 0
and 2 there (*Power pins as met5 stubs* in doc/failures).

The wires between the blocks add at most 22.0 fF to any net but ref, whose
wide lane adds 40.2 fF (layout/top_wiring.py on the macro's extraction of
2026-12-26, less the leaf cells' own).
circuits/pga_top.spice, which the amplifier's benches simulate, loads each
net with at least this much.

![pga_core layout](plots/pga_core_layout.png)

pga_core is drawn by layout/pga_core.tcl from the kit's device generators.
It is clean in Magic and KLayout DRC, matches its schematic in netgen LVS,
and its C-only extraction is what the amplifier's runs simulate. The input
pair is common-centroid in two rows (AAAABBBB over BBBBAAAA), with fb and inp
looped over it alike. M3 and M4 are each split into two halves placed AB over
BA, so that their sources stay apart, and their degeneration resistors lie
side by side between shorted dummy strips on the mirror's centre line. The
two level-shift sources hang under the tail halves, one each side of the
pair. Cc lies over M7 and C6 over M6, and C3, the bypass of the mirror's
level-shift resistor, sits right of the mirror. The bias core devices sit in
their own n-well, and R_B lies between dummy strips.

pga_ladder is drawn by layout/pga_ladder.tcl as one row of 32 res_high_po
halves between shorted dummies. Unit k has its halves on strips k and 33 - k,
so a linear gradient along the row moves every unit alike and leaves the tap
ratios unchanged to first order. Each unit crosses the row on nested met3 and
met4 tracks 2 um wide, and the sense gates sit under the middle of the row.
Its extraction with wire resistance is what the amplifier's runs simulate,
and its tap-8 division is held to 0.5 % over 30 mismatch samples in
signoff/pga_ladder.toml.

## Open items

signoff/pending lists every target that is not met yet. At this revision
it holds three project targets:

- a DC loop gain of at least 66 dB at every corner and crossing. The core
  reaches it at tt and at the cold corners, and stops at 56.2 dB at ff_hot
  after three recorded attempts (*Loop gain short of 66 dB at the fast, hot
  corners* in doc/failures/). It has no row in a configuration.
- the project row pm_min, a phase margin of at least 55 deg at every gain,
  which gain 2 misses (47.1 deg at ff_cold, above). No design change has
  been tried for it yet.
- PSRR at 0.1 Hz of at least 60 dB, the stretch target, on the whole
  macro, which misses it at ff_hot (53.9 dB at gain 1) and at ff, 1.62 V,
  85 C (57.4 dB at gain 8), as tabled under Electrical characteristics. No
  bench holds the whole macro to it yet.

The loop gain and pm_min are not rows of the specification. The PSRR
target is the specification's stretch row psrr, which is met on its own
bench at every sign-off corner and gates nothing. pm_min is a row of
signoff/baogainstage.toml, so that configuration ends SIGNOFF OPEN and is
not signed off until gain 2 holds 55 deg; pga_core, pga_ladder and
baogainstage_macro end SIGNOFF PASS. Outside CI, `make crossings` finds
three project rows that miss at some crossings: pm_min at eleven,
active_current_max, which budgets the current at tt, and bw_g8_low_out, at
fs, 1.62 V, 85 C with high resistance (*Crossings of the ranges*).
