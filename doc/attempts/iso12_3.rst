..  -------------------------------------------------------------------------
..  iso12_3.rst: isolation at f_RF = f_LO, attempt 3
..  -------------------------------------------------------------------------

============================================================
Isolation at f_RF = f_LO, Attempt 3: Smaller Path Capacitors
============================================================

What changed
    The path capacitors were quartered from 18.4 to 4.6 pF (4 MIM units a
    path) in a copy of the core, so that the path time constant moves the
    isolation notch towards f_LO. The copy was not kept.

Command
    ``signoff sim signoff/tumrin.toml tx --corner tt --samples 0 --at
    flo=2e8 --at ratio=1`` on that copy (schematic).

Figures printed
    ``tx.iso12_db`` of 10.0 dB and ``tx.loss13_db`` of 6.02 dB at tt.

Result
    Isolation rises by 2 dB only as the loss passes its 4.5 dB limit by
    1.5 dB. With the attempts before it, this agrees with the plan's
    analysis: at f_RF = f_LO isolation rises only where loss rises with it,
    and while both losses hold their limit it stays near 8 dB. The rows
    ``iso12`` and ``iso12_mm`` are out of reach and stay printed as unmet.
