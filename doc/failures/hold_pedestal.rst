Hold pedestal with the routed drivers
=====================================

When the routed netlist of pga_ctrl replaced the hand-written one, the
crossing ff, 1.62 V, 85 C with low resistance missed the project's
hold_droop row: 12.5 mV against 10 mV, where the hand-written netlist had
given 5.1 mV. The five sign-off corners still held (5.2 mV at ff_hot).

The hand-written netlist drove pdo with an inv_2, which is below the 0.42 pF
of the core's gates in the kit's slow Liberty (0.21 pF at most). The flow's
kept inv_8 switches that load in about 0.3 ns. The isolation PMOS
(170/0.42 um) then turns off faster than the loop can take back its channel
charge, and the held output steps by +76 mV at the entry into power-down
(0.986 V to 1.062 V, and 1.334 V to 1.467 V in the falling case). At 1.47 V
the off NMOS of the isolation gate leaks about 25 nA through drain-induced
barrier lowering, which is the 12.5 mV over the last microsecond. With the
inv_2 the step had been +15 mV.

A res_high_po of 1.41 x 21 um (about 5 kOhm) now sits between the
driver and the pdo pin of the core, in the top level. It slows the pdo edge
to a few nanoseconds, while the loop still runs, so the loop absorbs most of
the charge. At the same crossing the step is +25 mV and -8 mV, and
hold_droop reads 4.9 mV. At fs, 1.62 V, 85 C with high resistance it reads
2.2 mV. These figures come from ``signoff sim benches/crossings.toml wakeup``
at those crossings on the extracted core with the routed logic. The driver
still meets its Liberty limits, because the flow times it into the full
0.42 pF.
