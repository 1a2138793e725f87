Slew fit of the model
=====================

The first model bench took I5 as the slew of the gain-2 step (the mean of the
slopes at 10, 50 and 90 % of the edge, 31.0 V/us at tt) times Cc (1.017 pF),
which gave 31.5 uA. The model with that I5 slewed the same step at only
20.7 V/us. An iteration that scaled I5 by the ratio of the two slews reached
80.9 uA after eight model runs and still gave 30.1 V/us, so it did not
converge within 1 %.

The gain-2 step is not slew-limited. Its input moves 0.25 V, and the
difference voltage falls below the pair's full steering long before the 90 %
point, where the slope is set by the small-signal loop alone. The mean of the
three slopes therefore depends weakly on I5, and a softer tanh needs an
ever larger I5 to match the transistors.

The bench now takes the slew from a large step at gain 1 (0.15 V to 0.5 V),
as the steepest slope of each edge over 1 ns, and takes the smaller of the
rise and fall. The pair is fully steered there, and the model with I5 = SR Cc
reproduces that slope by construction. At tt the step gives 46.0 V/us
(rise 46.0, fall 62.4), so I5 is 46.8 uA. These figures come from
``signoff sim signoff/baogainstage.toml model --corner tt`` on the extracted
core.
