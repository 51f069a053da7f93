## Pre-spike baseline averaged over the spike's own edge (nildar/measure.py)
Cause: recovery's baseline i_pre is a time average before the spike. A window that reaches past
the spike's start by one sample takes in the edge: on the known-answer trace of the tests
(5 nA baseline, 0.8 A step at 2 us) the average over 1.0-2.001 us reads 4.8 mA, not 5 nA, so the
1 uA band is centred on the wrong current.
Fix: the default window is 0.5-0.95 of the spike's start, and recovery() refuses a window that
ends after the start (MeasureError, exit 2 from the command line). Tests:
test_recovery_known_exponential and test_recovery_band_is_around_the_pre_spike_current in
tests/test_measure.py (`make test`).
