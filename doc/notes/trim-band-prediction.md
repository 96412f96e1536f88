# The trim bench's band prediction ran high

## Failure

The trim bench runs the QVCO at band 31, predicts from the bank's AC table the
band nearest 3.2 GHz, and runs that band at code 0 with and without the
detuning. It moves to the next band where the run lands over half a band step
from 3.2 GHz. In the sign-off run of the tree before this fix the prediction
ran high at every corner: band 17 at tt was predicted at 3.2053 GHz and ran at
3.2177 GHz, band 10 at ff at 3.2035 and 3.2172 GHz, and band 22 at ss at
3.1967 and 3.2061 GHz. At tt and ff the bench then ran both runs again one
band down, about 4 minutes of CPU a corner.

## Cause

The prediction adds the bank's small-signal change of differential
capacitance between band 31 and the chosen band to the tank capacitance that
band 31's frequency gives. The oscillating tank sees less of that change:
solved for the share that puts each prediction on the run's own frequency, the
three corners read 0.952, 0.950 and 0.959 (tt, ss, ff).

## Fix

The prediction takes 0.953 of the bank's change (trim::bankShare in
scripts/trim.tcl), and the move to the next band stays for a band that still
lands over half a step off. At tt the bench now predicts band 16 at 3.2004 GHz
and keeps it with one pair of runs (`signoff sim signoff/himqo.toml trim
--corner tt`), and every figure it prints is the same as in the run before,
which had reached band 16 by the move. tests/trim.test covers the share. The
noise bench, which finds its band from the same table, keeps the whole change,
so that its band and figures stay as they were.
