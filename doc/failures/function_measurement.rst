Function bench read the edges as levels
=======================================

The first function run reported 98 % gain error at tt on waveforms that were
correct. Two slips met there. The codes changed 01 to 10 with both bits moving
together, so single samples of a wrong code formed levels of their own, and
the input node dips by a few millivolts at each edge through the pair's gate
capacitance, so edge samples fell below the lowest real level of the code.

The bench now steps the codes in Gray order (00, 01, 11, 10), and the
measurement ignores runs shorter than a tenth of the longest one. A test plants
a 50 mV dip at a code change and checks that the gain is unchanged.
