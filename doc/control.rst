Control logic
=============

``pll_ctrl`` is not written yet. This page holds the rules that it must keep, so that the
logic bench can test each of them when it lands. The states and registers follow the plan
(BIAS, SEARCH, ACQUIRE, CAL, RUN at 78.125 MHz, with the register port on ``clk_cfg``).

Rules from the design reviews
-----------------------------

The first three rules were found by working concrete cases through the plan, and none of
them has a test yet. Each is listed in ``signoff/pending`` until the logic bench covers it.

.. list-table::
   :header-rows: 1

   * - Rule
     - Why
     - Case for the logic bench
   * - In ACQUIRE, ignore ``vc_low`` and ``vc_high`` until the 4 us timeout, and then use them
       only to choose the direction of the band step.
     - With the clamp released at an arbitrary feedback phase, the first pump pulses move
       ``vctrl`` by about 0.7 V (400 uA into C2, 10 kOhm to C1), past a window end, while the band
       is right. Acting on the flag at once steps to a wrong band.
     - Cold start from several early and late feedback phases, each locking in the band that the
       search chose.
   * - BIAS lasts longer than the slowest start-up of the bias, the VCO and the clamp, measured
       from enable to settled frequency with transistors at every corner.
     - 64 cycles of ``clk_cfg`` are 0.82 us. A band decision made on a stopped or detuned VCO
       cannot be undone by the binary search. On the schematics the bias settles within 2% in
       62 ns at ss, but the clamp takes 0.98 us at ss to bring vctrl from 0 V to within 10 mV of
       the window centre, so 64 cycles are not enough.
     - The model's oscillator starts after the measured delay, and cold start still locks.
   * - When ACQUIRE succeeds and a valid frozen trim code exists, go straight to RUN. CAL runs on
       the first lock after reset and on a RECAL write only.
     - The specification freezes the trim code until a register write recalibrates. A relock
       through CAL would replace a good code without a write, and could lose it if the search
       fails.
     - Loss of lock in RUN with ``auto_relock`` set: after relock the trim code is unchanged and
       CAL was not entered.

The fourth case of the same review concerned the lock detector and is built into the
``lock_det`` cell: it samples ``up`` and ``dn`` a fixed delay after the earlier of the reference
and feedback edges, and asserts ``phase_ok`` only when both are low, so a feedback edge that comes
early is seen as well as a late one.
