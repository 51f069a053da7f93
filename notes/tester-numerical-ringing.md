## A fake fast decay in the tester's record (tester, tt, 100 pF)
Cause: the fixture's bonds (4 nH) and the decoupling ring at 251 MHz after the 30 ns edge's
corners; with a 2 ns maximum step the trapezoidal integration kept that ringing alive (an
integration artefact: the real ring decays with 2L/R, about 12 ns) and the 5 ns samples aliased
it. The trim's two-decay fit then read tau(4) 3% high on a noiseless record (312.2 ns against
303.1 ns on TRIG; fitted C_dec 115 pF for 100 pF), and the fit row missed its 2% in every sample
(2.7 to 3.9%, `signoff sim signoff/nildar.toml trim --corner tt`). At 20 pF and 300 pF the same
fit read within 0.3%.
Fix: the tester deck's maximum step is 0.25 ns. Run: the noiseless record at tt, 100 pF, reads
304.0 ns against 303.1 ns (fitted C_dec 100.9 pF), and trim_fit at tt reads 0.19 to 0.86% over
its 8 samples (schematic).
