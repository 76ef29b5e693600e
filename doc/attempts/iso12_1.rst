..  -------------------------------------------------------------------------
..  iso12_1.rst: isolation at f_RF = f_LO, attempt 1
..  -------------------------------------------------------------------------

==================================================
Isolation at f_RF = f_LO, Attempt 1: the First Cut
==================================================

What changed
    Nothing. The release 0.1 circuit as built was measured: 18.4 pF a
    path, nominal code 000, switches of 270 um.

Command
    ``signoff run signoff/tumrin.toml`` (schematic, release 0.1), rows
    ``iso12`` and ``iso12_mm``.

Figures printed
    ``tx.iso12_db`` of 7.99 dB at tt and 7.84 dB at ff_cold, the worst of
    the four corners (8.22 dB at best). Over the 12 fixed-seed mismatch
    samples at tt the worst was 7.93 dB. ``tx.loss13_db`` was 3.77 dB at tt.

Result
    Isolation misses 15 dB by about 7 dB, as the ideal-switch calculation
    of the plan (Architecture, section 1) predicts for the tone at f_LO.
