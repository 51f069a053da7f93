## HBM tail read with the default tolerance (hbm, ff_hot_rhigh)
Cause: after about 0.5 us the rail is held by the decoupling and the HBM capacitor against a few
mA of clamp current; at ngspice's default reltol (1e-3) the rail's maximum carries up to 0.02 V of
integration error (hand runs of the hbm deck at ff_hot_rhigh: 2.620 V at 1e-3, 2.643 V at 1e-5;
at tt 2.694 V at 1e-5 and 2.693 V at 1e-6).
Fix: `.option reltol=1e-5` in benches/hbm.sp. Run: hbm at every corner in
`signoff run signoff/nildar.toml`.
