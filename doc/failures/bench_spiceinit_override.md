# Benches: a run folder's .spiceinit hid signoff's ngspice settings

## 1. Failure

After the deck runner was changed to write `set num_threads=1` into a `.spiceinit` in every run folder, the preset operating point failed at ss_125C_1v71 with "Fatal: Pclm = -0.00102272 is not positive" on the bias cell's w=0.42 l=20 pull-up (pshort_model.41), and every ring frequency at tt moved by about 3%.

## 2. Cause

ngspice reads the `.spiceinit` of its working folder in place of the one that signoff prepares through SPICE_USERINIT_DIR. signoff's file already holds `num_threads=1` and also `ng_nomodcheck` and `ngbehavior=hsa`. Without `ng_nomodcheck`, BSIM4's parameter check stops on that bin at ss, and without `hsa` the kit's expressions evaluate differently.

## 3. Fix

The change was taken out before it was committed. The deck runner writes no `.spiceinit`, and runs made outside signoff for design work copy signoff's lines.

## 4. Runs

`signoff sim signoff/presample_clock.toml loop --corner ss_125C_1v71` and the detector bench at ss, schematic, failed at their preset step with the change. The detector bench at ss passed without it.
