Design failures
===============

No block has failed a bench yet: the macro, well-bias and offset benches have not run to the
end. Each failure met from here on gets a short entry with its cause and fix.

Whole-macro bench too slow
--------------------------

The first whole-macro run at tt, made outside CI with the well bias replaced by a resistor to
VSS, had not finished after 20 minutes, so the bench's 10 us pattern is too long. The 7 us
with the clock stopped for the bias-off and bias-on step is the likely cost. Its operating point
also drew 1.57 mA, because every bitcell started at its metastable point. The fix is planned:
start the cells from initial conditions, and move the bias-off and bias-on step to the wellbias
bench or run it on a reduced array.
