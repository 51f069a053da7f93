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

## The same record, 10 times faster, once the clamp is extracted (tester, tt, 100 pF)
Cause: with the drawn clamp's 300 extracted fingers and their capacitances, one tester run took
53 s (ngspice, one thread); the trim bench runs five such decks a sample, 24 samples, so the trim
alone would have taken most of CI. Two things set the step: the 0.25 ns maximum step above, and the
channel noise drawn by two trrandom sources, whose 5 ns steps put a breakpoint every 5 ns.
Fix: Gear integration, which damps the numerical ring that forced the 0.25 ns step, with a 5 ns
maximum step; and the noise drawn after the run on the digitiser's 5 ns samples (sgauss, seeded
by the run's seed, the same rms). Runs, by hand, of the deck that the trimmed tlp wrote at tt
(extracted driver and clamp, one thread): 0.25 ns trapezoidal 53.4 s, fit 303.95 ns; Gear 2 ns
14.8 s, fit 304.23 ns; trapezoidal 1 ns 22.1 s, fit 297.40 ns with C_dec 90.7 pF (the artefact
back); Gear 5 ns with the noise drawn afterwards 5.4 s, fit 303.20 ns. tau(4) on TRIG 306.0 ns in
every run.
