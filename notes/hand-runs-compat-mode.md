## Hand runs without the kit's compatibility mode (hbm, ss_cold_rlow)
Cause: ngspice run by hand on a deck copied out of a sign-off run folder, from a folder with no
.spiceinit, starts without `ngbehavior=hsa` (the kit's libs.tech/ngspice/spinit), and the SKY130
models then give other figures: hbm at ss_cold_rlow read rail_max_v = 3.81 V against the
sign-off's 3.55 V, tlp at ss_cold_rlow 2.838 V against 2.806 V, ramp at ff_hot_rhigh
0.0219 mA against 0.0172 mA. The sign-off's runs report "Compatibility modes selected: hs a".
Fix: benches/.spiceinit holds the kit's settings (and num_threads = 1), so a deck run by hand
from benches/ (`cd benches; ngspice -b hbm.sp`) starts as the sign-off does. Run: the hand run
of hbm at tt from benches/ reads 2.694 V, as `signoff run signoff/nildar.toml` does.
