Feedback lag of the drawn ladder
================================

The ladder was first drawn with each half 5.73 um by 23 um, so a unit held
264 um2 and 2.77 kOhm, and the ladder 44 kOhm. Extracted with its wire
resistance and placed in the models sign-off, it took the step at gain 2 at
tt to 22 % overshoot, settle_g2 at ss_hot to 99.8 ns (at worst 45.8 ns, at
ss_cold, before the ladder was drawn) and bw_g8 up to 5.75 to 12.27 MHz. model_bw_g8 failed at
25 to 29 % against its 15 %, because the Verilog-A model has no lag in its
feedback factor. These figures come from `signoff run
signoff/baogainstage.toml` on the l = 23 um ladder.

The cause is the RC of the ladder itself. Each unit crosses the row once on
nested met3 and met4 tracks, and every mid node carries 8 to 40 fF to vss
besides the body capacitance that the res_high_po model holds. At a Thevenin
resistance of 11 kOhm on the gain-2 tap, that capacitance puts a pole near the
loop's crossover. Narrowing the cross-over tracks from 2 um to 1 um halved
their coupling (401 fF to 203 fF in `signoff extract signoff/pga_ladder.toml
pga_ladder`) but left the phase of the gain-2 tap at 20 MHz unchanged
(22.3 deg against 21.9 deg, ngspice AC of the extracted ladder with 80 fF on
fb), so the tracks stayed at 2 um.

The fix shortens every half to 13.2 um. A unit is then 151 um2, which still
meets the 150 um2 of the matching budget, and 1.64 kOhm, so the gain-2 tap
drops to 6.6 kOhm. On `signoff run signoff/baogainstage.toml` with this
ladder, settle_g2 is 47.4 ns at ss_hot, bw_g8 is 4.79 to 9.96 MHz and
model_bw_g8 is 12.97 % at ff_cold, and the configuration signs off. The
lighter ladder loads the output stage harder, so gain_error_g8 rose from
0.715 % to 0.853 % at ff_hot, which the loop-gain work is expected to win back.
