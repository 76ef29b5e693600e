..  -------------------------------------------------------------------------
..  failures.rst: design failures met, with cause and fix
..  -------------------------------------------------------------------------

===============
Design Failures
===============

1. Circuits
===========

Each failure met while the blocks were sized is listed below with its cause
and fix. The figures are from the schematic, in block testbenches run while
sizing at the corner named. Those testbenches are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Block
     - Failure
     - Cause and fix
   * - Receiver
     - Duty at the divider off 50 % by more than the 0.5 % budget.
     - R_f biases each input at its inverter's output mean, so the duty
       follows the inverter's trip point. The input inverter's p/n ratio was
       set to 3.5 to put the trip point near vdd/2, and the buffer was made a
       differential cell with cross-coupled inverters on both inner pairs.
   * - Receiver
     - Right-half-plane pole in the differential loop at ss_cold, the
       free-running case of DR5.
     - The cross-coupled pair was too strong for
       R_f (gm_x - g_o) < 1 + C_L/C_t. Its nfet was lengthened to 3 um, so
       gm_x - g_o is negative at every corner.
   * - Drivers
     - Adjacent switch gates overlapped at tt with a 30 ps gap at the
       phase generator.
     - A chain of ordinary p/n ratio made falling gates slower than rising
       ones and took 43 ps off the gap. The second stage was made n-heavy
       (5/7 um) to balance the slow rise of the first.
   * - Core
     - Ron of 4.57 ohm at ss_hot with 260 um switches.
     - The plan's width was at the edge of the budget. The switches were
       widened to 270 um, for 4.44 ohm.

2. Testbenches and Measurement
==============================

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Part
     - Failure
     - Cause and fix
   * - Tone testbenches
     - A 350 ns whole-circuit run took about 7 minutes on one thread, too
       slow for the CI budget.
     - Without a maximum step, ngspice holds every step to the print step of
       20 ps. A maximum step of 100 ps moved the figures by less than
       0.03 dB and cut the run to about 2 minutes, in two ``tx`` runs at tt
       on one copy of the design (schematic).
   * - ``meas``
     - Window A read 50 ps of the changed stimulus, which put a 1.2 dB error
       on a 34 dB isolation in the synthetic ``circ`` record of the tests.
     - Window A ended at the stimulus change's midpoint. It now ends 1 ns
       before the change.
   * - ``meas``
     - The clearance of the last gate in the window was taken to the previous
       gate's rise, giving -2.5 ns.
     - A fall is now paired only with a rise within an eighth of a period,
       and a fall whose partner lies outside the window is passed over.
   * - ``rxstart``
     - Duty read to only 1 ps of each edge time, about 0.04 % of duty.
     - The duty is now computed from time differences.
   * - Whole-circuit decks
     - ngspice warns that ``tumrin_tune`` is defined twice, and ignores the
       second definition.
     - The sign-off tool supplies the listed core with the tuning bank in it,
       and the deck's include of the core file brings the bank again. Both
       copies are the same file, so the warning is left in place.
