Output driver too short
=======================

M6 started at L = 0.15 um, where its output conductance at tt was 456 uS and
stage 2 gained only 14. At L = 0.5 um the loop held at tt, but the sign-off run
missed gain_error_g8 and function at ff_hot (1.66 %): at out = 0.3 V M6's
conductance rose to 150 uS while the pair sat at the edge of saturation, and
the loop gain at the low point fell to 47 dB.

M6 was lengthened to 1 um at W = 256 um. The gain error at ff_hot fell to
0.50 %. Its gate capacitance then cost phase margin (52.6 deg at ff_cold at
gain 1), which the next note covers.
