Wake-up window cut short by an input kick
=========================================

When pd is released, the input node moves by a few millivolts for some
nanoseconds, through the pair's gate capacitance. The wakeup measurement took
the wake-up window to end with the first steady-input stretch after the
release, so at ff_hot and ff_cold that kick ended the window early and the
figure read 0.12 us and 0.16 us while the output was still settling. The
measurement now skips stretches shorter than a tenth of the longest one, as
the function measurement does, and reads 0.25 us at both corners on the same
waveforms. A test
plants a 5 mV kick for 20 ns at the release. The worst corner (ss_cold,
0.46 us) did not move.
