Wake-up reference taken from the wrong stretch
==============================================

The wakeup measurement first took its reference from an earlier active
interval that ended at the same input as the wake-up's interval. The bench
enters power-down from active operation at the held level, so every interval
ended at another input than the one after the wake-up, and the first run
failed with "no earlier active interval reached" the wake-up's input. A second
slip took the wake-up's input at the end of its whole interval, after the
bench had already moved on to the next case.

The wake-up window is now the steady-input stretch that pd's release opens,
and the reference is the output at the end of the latest earlier steady
stretch of active operation at the same input. A test records 1.2 V at
0.15 V, moves to 0.125 V and 1.0 V before power-down, and adds a later level
in the same interval, which must not end the window.
