Noise split and stage gains
===========================

The tables below cover the previous core (revision efdbd19) and the redesigned
one. The previous core has two stages. The PMOS pair M1, M2 works into the
NMOS mirror M3, M4 at x, and the driver M6 against the current source M7 sets
vo, which also drives the 16-unit feedback ladder. Each stage has a level
shift made of a PMOS source, a poly resistor and an NMOS sink, which lifts the
mirror's gate above d1 in stage 1 and M6's gate above x in stage 2. The
noise_split bench splits the output noise at gain 8 by device, and the
op_gain8 bench takes the operating points that set the gain of each stage.

Running the analysis
--------------------

You run both benches, and noise_g8 for comparison, with::

   python3 -m baogainstage.analysis --circuits circuits --corners tt,ss_hot,ff_hot --out build/analysis

To run it on an earlier revision, you extract that revision's circuits into a
folder of their own (``git archive REV circuits | tar -x -C build/REV``) and
give that folder as ``--circuits``. Print lines of the op_gain8 deck for a
device or node that the circuits do not have are dropped, so the same deck
serves both cores.

The script writes a sign-off configuration for the cells in the
``--circuits`` folder, points each deck at that folder's pga_top and runs the
decks through ``signoff sim``, two at a time. It fails when a run fails, when
a figure is missing, or when the groups add up to more than 1 % away from the
deck's own total or from the noise_g8 figure.

The noise_split bench keeps the conditions of noise_g8 (gain 8, inp at 0.1 V
through a noiseless 1 kOhm source, 2 pF on out) and integrates each device's
output noise from 1 Hz to the measured -3 dB frequency. Noise adds in power,
so a group's share is its power over the total power. The gate group holds
the ladder's sense gates and the switches of pga_pdsw, and the logic group
holds pga_ctrl with the pdo edge-rate resistor. A device that no group names,
such as a cascode added to the mirror, is counted in Other and listed by
name.

The op_gain8 bench sets out to 0.3 V and 1.2 V (inp at 37.5 mV and 150 mV).
The conductance at x adds the output conductances of M2, M4 and the stage-2
shift sink and source, and the one at vo adds M6, M7 and the ladder's 1/R to
ref. A1 = gm1/G_x, A2 = gm6/G_vo and A0 = A1 A2.

Baseline
--------

The tables below are the script's output for the circuits of revision
efdbd19, extracted into build/baseline, on the schematic with estimated wire
loads, run of 2026-12-25. The cold corners and
the extracted netlists were not run.

Output noise at gain 8, 1 Hz to the -3 dB frequency (tt 6.73 MHz, ss_hot 4.82 MHz, ff_hot 8.08 MHz)

====================================  ========  ====  ============  ========  ============  ========
Group                                 tt uVrms  tt %  ss_hot uVrms  ss_hot %  ff_hot uVrms  ff_hot %
====================================  ========  ====  ============  ========  ============  ========
Input pair M1, M2                     178.0     14.3  185.2         14.2      197.6         14.0
Mirror M3, M4                         277.6     34.8  292.9         35.6      330.5         39.2
Stage-1 shift source and sink         210.8     20.1  217.7         19.7      223.8         18.0
Stage-1 shift resistor                7.3       0.0   7.8           0.0       12.7          0.1
Stage-2 shift source, sink, resistor  215.1     20.9  222.3         20.5      229.7         18.9
Driver M6                             6.6       0.0   6.6           0.0       8.3           0.0
Current source M7                     4.3       0.0   4.3           0.0       4.9           0.0
Tail M5                               4.9       0.0   4.8           0.0       7.0           0.0
Nulling resistor                      7.0       0.0   7.1           0.0       7.8           0.0
Ladder resistors                      125.4     7.1   125.8         6.6       140.5         7.1
Sense, isolation and clamp gates      62.9      1.8   75.0          2.3       72.6          1.9
Bias                                  46.3      1.0   50.9          1.1       49.2          0.9
Logic                                 0.1       0.0   0.1           0.0       0.1           0.0
Other                                 0.0       0.0   0.0           0.0       0.0           0.0
Sum of the groups                     470.6           491.1                   528.1
noise_split total                     470.6           491.1                   528.1
noise_g8 figure                       470.6           491.1                   528.1
====================================  ========  ====  ============  ========  ============  ========

Other: none

Stage conductances and gains at gain 8, by corner and out level

=====================  ========  ========  ============  ============  ============  ============
Quantity               tt 0.3 V  tt 1.2 V  ss_hot 0.3 V  ss_hot 1.2 V  ff_hot 0.3 V  ff_hot 1.2 V
=====================  ========  ========  ============  ============  ============  ============
Pair M2 gds (uS)       7.554     6.293     6.587         5.262         11.87         8.489
Mirror M4 gds (uS)     5.591     5.717     4.632         4.792         9.392         10.23
Shift sink gds (uS)    2.008     2.167     2.031         2.277         7.837         9.850
Shift source gds (uS)  0.3962    0.3916    0.3788        0.3730        0.5136        0.5085
G at x (uS)            15.55     14.57     13.63         12.70         29.62         29.08
M6 gds (uS)            81.50     46.84     66.65         36.97         116.4         60.62
M7 gds (uS)            6.125     12.47     5.747         15.95         8.436         15.81
Ladder 1/R (uS)        38.09     38.09     32.54         32.54         43.18         43.18
G at vo (uS)           125.7     97.41     104.9         85.45         168.0         119.6
gm1 (uS)               398.0     394.5     319.7         317.8         456.3         455.9
gm6 (uS)               5398      4643      4291          3668          6929          6268
A1 = gm1/G_x           25.59     27.08     23.46         25.02         15.41         15.68
A2 = gm6/G_vo          42.94     47.67     40.89         42.93         41.23         52.40
A0 (dB)                60.82     62.22     59.64         60.62         56.06         58.29
=====================  ========  ========  ============  ============  ============  ============

The mirror M3, M4 is the largest noise source (35 to 39 % of the power),
mostly channel thermal noise, because it runs at a higher gm than the input
pair (589 against 398 uS at tt). The two level shifts give 37 to 41 %
together, nearly all from their four current sources, because the noise
current of each one flows into d1 or x just as the mirror's does, and the two
small regular-threshold sinks add about as much flicker as thermal noise over
the band. The input pair gives
14 %, the ladder 7 % and the gain-8 sense gate about 2 %, and every poly
resistor makes thermal noise only. At x the pair and the mirror give most of
the conductance (13.1 of 15.6 uS at tt), but at ff_hot G_x doubles, most of
all because the stage-2 shift sink, whose drain sits only 58 to 75 mV above
its vdsat there, rises to 7.8 to 9.9 uS, so A1 falls to about 15. At vo, M6
gives most of the conductance with out at 0.3 V (81.5 of 125.7 uS at tt) and
the ladder's 38 uS comes next. A0 is lowest at ff_hot with out at 0.3 V
(56.1 dB), where both effects meet.

Redesigned core
---------------

The redesigned core raises the pair's current to 120 uA and its area to
72/1.5 um, degenerates M3 and M4 with 750 Ohm each, and keeps the two level
shifts at 18 uA with their sources alone, so both currents return through the
mirror. The tables below are the script's output for ``--circuits circuits``
at this revision, on the schematic with estimated wire loads, run of
2026-12-26.

Output noise at gain 8, 1 Hz to the -3 dB frequency (tt 6.94 MHz, ss_hot 4.93 MHz, ff_hot 7.20 MHz)

====================================  ========  ====  ============  ========  ============  ========
Group                                 tt uVrms  tt %  ss_hot uVrms  ss_hot %  ff_hot uVrms  ff_hot %
====================================  ========  ====  ============  ========  ============  ========
Input pair M1, M2                     139.5     25.1  143.2         24.7      144.8         22.1
Mirror M3, M4                         137.5     24.4  145.9         25.7      147.4         22.9
Mirror degeneration Rs3, Rs4          95.7      11.8  97.3          11.4      96.9          9.9
Stage-1 shift source and sink         68.8      6.1   71.1          6.1       89.3          8.4
Stage-1 shift resistor                6.1       0.0   6.8           0.1       15.2          0.2
Stage-2 shift source, sink, resistor  65.6      5.6   68.0          5.6       90.1          8.6
Driver M6                             5.7       0.0   5.5           0.0       7.1           0.1
Current source M7                     3.7       0.0   3.6           0.0       4.3           0.0
Tail M5                               5.1       0.0   4.7           0.0       9.6           0.1
Nulling resistor                      6.6       0.1   6.3           0.0       6.6           0.0
Ladder resistors                      128.3     21.3  126.6         19.3      131.6         18.3
Sense, isolation and clamp gates      64.4      5.4   75.5          6.9       68.0          4.9
Bias                                  9.1       0.1   10.1          0.1       64.0          4.3
Logic                                 0.1       0.0   0.1           0.0       0.1           0.0
Other                                 0.0       0.0   0.0           0.0       0.0           0.0
Sum of the groups                     278.2           288.0                   307.7
noise_split total                     278.2           288.0                   307.7
noise_g8 figure                       278.2           288.0                   307.7
====================================  ========  ====  ============  ========  ============  ========

Other: none

Stage conductances and gains at gain 8, by corner and out level

======================  ========  ========  ============  ============  ============  ============
Quantity                tt 0.3 V  tt 1.2 V  ss_hot 0.3 V  ss_hot 1.2 V  ff_hot 0.3 V  ff_hot 1.2 V
======================  ========  ========  ============  ============  ============  ============
Pair M2 gds (uS)        7.500     6.289     6.518         5.252         11.20         8.188
Mirror M4 with Rs (uS)  6.213     6.630     6.212         6.966         35.83         49.60
Shift source gds (uS)   0.1945    0.1926    0.1927        0.1902        0.2620        0.2598
G at x (uS)             13.91     13.11     12.92         12.41         47.29         58.04
M6 gds (uS)             81.57     46.81     66.68         36.94         116.4         60.66
M7 gds (uS)             6.124     12.51     5.747         16.05         8.437         15.78
Ladder 1/R (uS)         38.09     38.09     32.54         32.54         43.18         43.18
G at vo (uS)            125.8     97.41     105.0         85.52         168.0         119.6
gm1 (uS)                598.9     591.7     483.9         479.6         686.6         683.2
gm6 (uS)                5398      4642      4291          3666          6929          6270
A1 = gm1/G_x            43.06     45.13     37.45         38.65         14.52         11.77
A2 = gm6/G_vo           42.92     47.65     40.88         42.87         41.25         52.42
A0 (dB)                 65.33     66.65     63.70         64.39         55.55         55.80
======================  ========  ========  ============  ============  ============  ============

The noise is now spread over the input pair (22 to 25 % of the power), the
mirror with its degeneration (33 to 37 %), the ladder (18 to 21 %) and the
level shifts (12 to 17 %). At tt the conductance at x falls from 15.6 to
13.9 uS while gm1 rises from 398 to 599 uS, so A1 rises from 26 to 43. At
ff_hot with out at 0.3 V, M4 sits on its degeneration with x at 0.31 V and
its output conductance reaches 36 uS, so A1 stays near 15 and A0 near 56 dB.
Stage 2 is unchanged, and A2 stays near 41 with out at 0.3 V.
