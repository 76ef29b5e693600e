..  -------------------------------------------------------------------------
..  design_review.rst: findings against the plan and their coverage
..  -------------------------------------------------------------------------

=============
Design Review
=============

1. Findings
===========

The plan was reviewed before circuit design by reviewers who had no part in
it. A second reading of the plan and the specification added two cases
(DR8 and DR9), which were worked through by hand and not simulated. Each
finding is listed below with its failing case, its severity, the fix, and the
test or run that covers it in this release. Figures in the failing cases
come from the reviewers' hand and ideal-switch calculations, not from
simulations of this design. Row names are those of the sign-off
configuration, and tests are in the measurement test suite.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - Loss at f_RF = f_LO passes 4.5 dB at ss_hot, because every switch is
       open during the non-overlap gaps and a gap made of gate delay doubles
       from ff_cold to ss_hot (4.76 dB with Ron 8 ohm and a 120 ps gap).
     - Switches of 270 um for Ron of 4.5 ohm or less at ss_hot, gate edges
       within 80 ps, a gap at 50 % of 60 ps or less, and no overlap at 0.55 V.
     - Rows ``loss13`` and ``loss32`` at every corner. The driver testbench
       ``drv`` with rows ``drv_gap``, ``drv_clear`` and ``drv_edge`` at every
       corner.
   * - DR2
     - high
     - At f_RF = f_LO the image at -f_LO folds onto the tone through the
       second clock harmonic, so one reading depends on the tone phase once
       the four phases are unequal.
     - ``tx`` and ``ant`` read two windows with the tone 90 degrees apart.
       The measure splits the direct term from the image term and prints the
       worst phase.
     - Tests ``test_split_known_direct_and_image``, ``test_tx_known_terms``
       and ``test_ant_known_terms``. Row ``iso12_mm``. The model's row
       ``model_loss`` waits for the model.
   * - DR3
     - medium
     - A receiver duty of 48 % shifts the divider's quadrature by 3.6
       degrees.
     - Duty of 50 +/- 0.5 % at the divider's clock pins, and 1 degree of I/Q
       error for the divider itself.
     - Rows ``rx_duty`` (``rxstart``) and ``div_iq`` (``div``) at every
       corner.
   * - DR4
     - medium
     - With EN low and no clock, the synchroniser kept its state, so one
       switch of each bank could stay closed and tie P1 and P2 to P3.
     - EN low clears both synchroniser flops at once and gates every phase
       low. Release stays synchronous.
     - Testbench ``idle`` (power-up with EN low, and EN falling after the
       clock stops), row ``idle_gates`` at every corner.
   * - DR5
     - medium
     - The cross-coupled receiver free-runs with no clock when
       R_f (gm_x - g_o) exceeds 1 + C_L/C_t, and a single loop break and a
       duty test both pass it.
     - The pair is kept below the bound, with the ratio printed. The phase
       margin is the smaller of the common and the differential mode.
     - Rows ``rx_pm``, ``rx_start`` and ``idle_edges`` (1 us of static
       clock) at every corner. ``rxloop`` prints ``osc_ratio``.
   * - DR6
     - medium
     - Magic extracts one device per finger, so a core with narrow fingers
       makes every whole-circuit run several times slower.
     - Wide fingers, and the extracted ``tx`` time measured before the
       release 0.2 budget is set.
     - Not run: the core is not drawn in this release. The schematic ``tx``
       time and the CI wall time are recorded in the README.
   * - DR7
     - low
     - The P1dB stretch of 0 dBm is unlikely with ports at 0 V and grounded
       switch bodies, because off switches conduct once a path node falls
       below about -0.5 V.
     - The datasheet states the expected compression and its mechanism. The
       measure fails when the sweep ends without compression or compresses
       at its first step.
     - Row ``p1db`` (stretch). Tests ``test_p1db_known``,
       ``test_p1db_fails_without_compression`` and
       ``test_p1db_fails_at_first_step``.
   * - DR8
     - medium
     - A circuit that ignores EN, or leaves switches closed while disabled,
       meets every locked row: wake-up reads zero or less because the gain is
       already steady when EN rises, and loss, isolation and power are read
       with EN high.
     - The wake-up measure fails when the gain before EN is within 10 dB of
       its steady value. Project rows hold the idle gates and the receiver's
       static-clock edges at every corner.
     - Test ``test_wakeup_fails_with_gain_before_enable``. Rows
       ``idle_gates`` and ``idle_edges`` at every corner.
   * - DR9
     - medium
     - Mismatch is judged only at f_RF = f_LO, where the isolation row is
       expected to fail anyway, so a mismatch sample that makes adjacent
       phases overlap and ruins isolation at 0.8 f_LO blocks nothing.
     - A binding project row holds port 1 to 2 isolation at 0.8 f_LO over
       the same 12 fixed-seed samples at tt.
     - Row ``iso12_op_mm`` (``circ``, 12 samples, at least 12 dB).
