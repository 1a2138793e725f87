Open-loop gain short with a 0.5 um input pair
=============================================

The first cut ran the input pair (pfet_01v8_lvt) at L = 0.5 um, as the plan
allows. The operating point at tt showed gm/gds of only 12 to 20 for the pair,
which a VDS sweep of the device alone confirmed: at this length its output
conductance is set by drain-induced barrier lowering and hardly falls with VDS.
Stage 1 gave a gain of about 10, and the closed-loop gain at gain 8 came out
at 7.83 at tt, 2.2 % low, against the 1.5 % limit.

The pair was lengthened to 1 um at W = 32 um (1.25 uA/um, gm/ID near 10), and
the bias core devices followed to keep the same length and density. Stage 1
now gains about 26 and the DC gain is 61.6 to 65.3 dB over the corners. The
gate area grew from 24 to 32 um2, and loop_g1 shows no phase-margin cost at
gain 2 from the larger fb capacitance.
