Model bandwidth outside 15 % after the larger input pair
========================================================

The first full sign-off of the redesigned core failed the locked row
model_bw_g8: the model's bandwidth at gain 8 was 16.35 % below the
transistors' at ff_cold, and 12.4 to 16.4 % over the five corners (``make
check`` of 2026-12-25). The 72/1.5 um pair puts more capacitance on fb than
the 32/1 um pair did, so the lag of fb behind vo inside the loop grew, and the
transistors' closed-loop response peaks a little further out. The model's
feedback factor had no lag, as the review of the drawn macro had noted (W1).

The model now carries the lag as one pole, pfb, on vo before the tap ratio.
The model bench fits it from the phase of V(fb)/V(vo) at 10 MHz in a
closed-loop run of the transistors at gain 8 (44.6 MHz at tt, 61.5 MHz at
ff_cold). With it the model bench gives 0.20 % at tt and 0.98 % at ff_cold
(``signoff sim signoff/baogainstage.toml model``), and a project row holds
the agreement to 10 %.
