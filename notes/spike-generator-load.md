## Spike generator loads the supply before the spike (spike, tt)
Cause: the spike's 130 V source first idled at 0 V; its 50 ohm then sat across the powered pin and
drew 38.8 mA from the 1.98 V supply through its 1 ohm, so the die rail stood at 1.941 V, not at
the 1.98 V the row states, before and after the spike (hand run: the spike deck at tt with the
generator idling at 0 V, averaged over 1.5-1.95 us; recovery 0.963 us instead of 0.954 us).
Fix: the generator idles at {vdd}, so its 50 ohm carries nothing outside the spike
(benches/spike.sp). Run: spike at tt in `signoff run signoff/nildar.toml`, ipre_ua 0.005 uA.
