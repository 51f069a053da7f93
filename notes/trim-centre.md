# The trim's target: the temperature centre of tau at 27 C

The tester trims at 27 C; the specification holds tau within 15% of 300 ns from -40 to 105 C.
tau on the macro's TRIG (benches/tester.sp with no supply tail, a clean 0.3 V step, code 4; the
schematic) at three temperatures, each process corner with its own res/cap corner (hand runs of
the deck through nildar.trimrun.simulate with the corner's header and .temp replaced):

| process, res/cap | -40 C (ns) | 27 C (ns) | 105 C (ns) | tau(-40)/tau(27) | tau(105)/tau(27) |
|---|---|---|---|---|---|
| tt, nominal | 294.98 | 303.08 | 316.45 | 0.9733 | 1.0441 |
| ss, high | 369.65 | 379.80 | 396.56 | 0.9733 | 1.0441 |
| ff, low | 227.07 | 233.31 | 243.63 | 0.9733 | 1.0443 |

The ratio is the res_high_po's own temperature coefficient (the MIM has none in the kit's model)
and does not move with the process corner. A die whose tau at 27 C is tau27 spans
0.9733 tau27 to 1.0442 tau27 over temperature; the excursions about 300 ns are equal when
tau27 = 300 / ((0.9733 + 1.0442) / 2) = 297.4 ns. That is nildar.trim.TARGET_NS: a die trimmed
exactly there reads -3.5% at -40 C and +3.5% at 105 C, which leaves the rest of the 15% to the
half step (up to 4.8% at codes 6 and 7), the fit (2%) and mismatch.
