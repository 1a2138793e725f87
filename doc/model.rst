Behavioural model
=================

model/baogainstage.va is a Verilog-A model of the whole amplifier with the
top's ports (vdd, vss, ref, inp, out, g1, g0, pd). It compiles with OpenVAF
and runs in ngspice through ``pre_osdi``. Use it where a transistor run is too
long, for example in a system simulation of the ADC's input path. Its
parameters are fitted at one corner, so take the set of the corner that you
want to study.

Equations
---------

The op-amp is a transconductance that saturates at the tail current, driving
an integrating node n1 of capacitance Cc:

.. math::

   I_{n1} = -I_5 \tanh\left(\frac{g_{m1} v_{id}}{I_5}\right), \qquad
   g_{m1} = 2\pi \, \mathrm{GBW} \, C_c, \qquad
   R_1 = \frac{A_0}{g_{m1}}

R1 returns n1 to the middle of the output range, which sets the DC gain A0
and the dominant pole GBW/A0. The small-signal slope is gm1/Cc, so the
gain-bandwidth product is GBW. The largest rate of change is I5/Cc, which is
the slew limit. The output follows n1 through a second pole p2, and a soft
clamp keeps it between vlo and vhi. The same clamp holds n1 within a few tens
of millivolts of those limits, to avoid a wind-up that the transistors do not
have.

The feedback factor comes from the gain pins, each compared with half the
supply:

.. math::

   v_{fb} = v_{ref} + \beta_{code} (v_{lag} - v_{ref}), \qquad
   v_{lag} = \frac{v_o}{1 + s/(2\pi p_{fb})}, \qquad
   v_{id} = v_{inp} + V_{os} - v_{fb}

with beta1, beta2, beta4 and beta8 for the codes 00 to 11. The pole pfb is
the lag of fb behind vo, which the tap's resistance and the capacitance at fb
make inside the loop. It raises the transistors' bandwidth at gain 8 by a few
percent through a little peaking, and the model follows it only with the
pole in place. One pole, fitted at gain 8, serves every code. The pin out
follows the internal output vo through rout (1 Ohm). With pd high the
transconductance is off and out connects through roff (1 GOhm), so a held
output stays where the ADC left it. Everything is continuous-time. The model
draws no supply current, and it has no bias start-up delay, so its wake-up is
the loop's slew and settling alone.

Parameters
----------

The model bench (``model``, a command bench of the sign-off) fits every
parameter at the corner under test from block runs of the cells that the
sign-off supplies. pga_core is the C-only extraction of the drawn core,
pga_ladder the extraction of the drawn ladder with wire resistance, and
pga_ctrl the routed netlist. Nothing is cached between runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - Fit
   * - a0
     - open loop at gain 8, output 0.8 V, loop closed at DC by a 1 GH inductor
     - gain at 10 Hz
   * - gbw
     - the same run
     - gain times frequency where the gain is the square root of A0, far from
       both poles. The unity-gain frequency is not used, because p2 and the
       Rz zero move it.
   * - p2
     - the same run
     - phase beyond the dominant pole at unity gain
   * - vos
     - the same run, operating point
     - V(fb) minus V(inp)
   * - cc
     - the extraction's MIM capacitor on vo, alone at the corner's models
     - charge current at 1 MHz
   * - i5
     - gain 1, input step 0.15 V to 0.5 V, which steers the whole tail
     - the smaller of the steepest rise and fall of out, times Cc
   * - vlo, vhi
     - operating points with the pair driven 0.1 V to either side
     - vo
   * - beta1 to beta8
     - the ladder alone at vo = 0.8 V, each select driven from the rails
     - V(fb)/V(vo)
   * - pfb
     - closed loop at gain 8, output 0.8 V, fb joined to the op-amp input
     - the phase of V(fb)/V(vo) at 10 MHz, taken as one pole

The bench writes the fitted card to model_parameters.txt in its run folder,
then runs the ac_g8 deck on the model and on the transistors and prints
bw_error_pct, the difference of their -3 dB frequencies. It also runs the
gain-2 step on both and the gain_g8 deck on the model, whose gain error at
gain 8 is the project row model_gain_error_g8. bw_error_pct is held to the
specification's 15 % by model_bw_g8 and to 10 % by the project row
model_bw_g8_tight.

The fitted I5 is below the 120 uA that M5 is sized for, because
a large step at gain 1 is limited by the headroom of the tail and by the
second stage as well. It is the effective current of the slew limit that the
transistors show, which is what the model needs.

Agreement
---------

Without pfb the model's bandwidth at gain 8 came out 12 to 16 % below the
transistors' on the redesigned core, 16.4 % at ff_cold against the 15 % of
model_bw_g8, because the larger input pair loads fb more and the feedback lag
grew (*Model bandwidth outside 15 % after the larger input pair* in the
design failures). With pfb
fitted the two agree within 2.6 % at tt and ff_cold (model bench in ``make
check`` of 2026-12-26); the datasheet's model
table gives every corner. The tanh also steers more
softly than the input pair, so on the gain-2 step the model's mean slew is
lower and its settling differs by up to 45 %. Judge the slew model on the
step plot in the datasheet, and do not take settling times from the model.
