* ngspice start-up for hand runs of the benches from this folder (cd benches; ngspice -b tlp.sp).
* The kit's own settings (libs.tech/ngspice/spinit): without ngbehavior=hsa, hand figures differ from
* the sign-off's (hbm at ss_cold_rlow read 3.81 V instead of 3.55 V; see notes/hand-runs-compat-mode.md).
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
