# Scratch decks without the sign-off's ngspice init

A copy of the first chain pass run by hand (`ngspice -b benches/loop.sp` in a copy of the run
folder) ran 1600 to 1700 ppm faster than the same pass under `signoff sim`, and a first set of
restarts looked 1700 ppm off for that reason (Whole transistor loop at tt, runs 42 and 43).

Cause: `signoff sim` runs ngspice with `SPICE_USERINIT_DIR` on the run's `spice` folder, whose
`.spiceinit` sets `ngbehavior=hsa`, `ng_nomodcheck`, `norefvalue` and `numdgt=10`. Without it the
kit's models read differently and the tank's frequency moves.

Fix: scratch runs of a bench deck set `SPICE_USERINIT_DIR` to a copy of that folder. With it the
hand run reproduced the pass's feedback edges exactly.
