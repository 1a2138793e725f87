Phase margin at gain 1 with low resistance and cold
===================================================

The first ``make crossings`` run of the redesigned core on the drawn macro
read pm_g1 54.85 deg at ss, 1.62 V, -40 C with resistors and capacitors low,
against the specification's 55 deg; the previous core read 58.3 deg there.
At gain 1 the sense gate joins vo to fb directly, and its on-resistance with
the capacitance at fb, which the 72/1.5 um pair raised, is a pole inside the
loop close to the gain-1 crossover. The low-resistance corners put the
crossover highest.

The gain-1 sense gate is now 3 um wide in both halves, where the other three
gates stay at 1 um. On the schematic this raised pm_g1 from 58.2 to 63.3 deg
at that crossing and from 60.8 to 64.0 deg at ff_cold (loop_g1 through
``signoff sim`` at both corners), and the gain-2 to gain-8 margins moved by
less than 0.1 deg. The wider gate adds about 4 fF at fb.
