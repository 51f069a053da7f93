## Trim switches too resistive against the unit segment (nildar_rc_detector, tt)
Cause: the first switches, nfet_01v8 W = 6 um (2 fingers) L = 0.15 um, have Ron = 181 ohm at
Vgs = 1.5 V, 2.9% of the unit segment Ru = 6.25 kohm, over the budget of 2% (architecture,
trim switches); a shorted segment then leaves part of its weight in, and the code steps are
uneven (hand run, `op` on the switch alone at tt, Vds = 10 mV).
Fix: W = 10 um in 2 fingers: Ron = 105 ohm, 1.7% of Ru (same run); its off leakage at 105 C is
part of leak_hot, 0.241 uA for the whole macro. Run: rc_tau at every corner in
`signoff run signoff/nildar.toml`, tau = 298.3 ns at tt, code 4.
