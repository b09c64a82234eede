Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst corner. A second reading of the plan and the specification added five cases (R2-1 to R2-5). Each accepted fault is listed here with the test or run that covers it. A run that is not built yet names the part that will carry it, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - cp1 raised prop on UP, but the prop device is a PMOS, so a lead slowed the ring and both closed-loop poles sat in the right half plane.
     - Breaks the product
     - cp1 sinks on UP and sources on DN. Kprop = -df/dVprop is positive.
     - ``tests/test_cp1_sign.py`` (prop falls on a lead and rises on a lag, at typical). The ring bench prints ``kprop_ghz_per_v`` with its sign. The loop bench prints ``fb_period_shortening_ps``, the first fb period after a 100 ps reference lead in the transistor run against the same period of an en-low pass of the same deck, held by the project row ``proportional_sign`` (at least 1 ps).
   * - DR-2
     - The loop holds only the sum of the two active cells, so unequal up and down charge walks the pair together until a cell is clamped from mid-swing.
     - Breaks the product
     - cp2 passes only the net pulse, a bleed pulls each active cell toward its own rail, and each ring cell branch is a bias-referenced current that saturates near both rails.
     - The pump bench prints ``drift_mv_per_us`` over the 30 seeds at -40, 25 and 125 C. The ring bench prints how far one cell branch is on at 0.15 V and 0.55 V (95 % and under 1 % at typical, so the saturation is close but not complete). The 50 us steady-lock model run (``lock_offset``, ``clean_handover``) comes with the model bench, which is pending.
   * - DR-3
     - With ext high the fourth 2/3 cell kept dividing, so a 16 or 17 after an odd run of 14 and 15 closed after 8 or 9 VCO periods.
     - Breaks the product with spread on
     - divext holds the fourth cell in its end-of-cycle state while ext is high and releases it with the fb-timed fall of ext.
     - The divider bench prints ``miscounts`` over a fixed 14 to 17 sequence and 1000 MASH cycles at frac 0.96 at every corner (row ``divider_sequence``). The planted fault ``tests/faults/free_fourth_cell.patch`` leaves the fourth cell free and must fail that row.
   * - DR-4
     - The band search failed parts whose target lay up to 9.2 counts from the nearest mid-code, against a 6.1-count limit.
     - Misses cold_lock
     - FAIL only beyond 3/8 of a band span plus 2 counts, with the span in a register. A used-up array fails ACQUIRE.
     - Cocotb cases against the model (target midway between bands locks, target beyond the last band sets cal_fail). Pending with the sequencer and the model.
   * - DR-5
     - The crossover, not the closed-loop bandwidth, was set to 3 MHz, so bandwidth and peaking held only with exact trims.
     - Misses bandwidth_high and peaking
     - Closed-loop bandwidth centred at 3 MHz with Icp1 R = 0.17 V and wz near wc/10, 4-bit trims in 1/16 steps, Cprop fixed at 0.5 pF.
     - Model rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` at every corner. Pending with the model bench.
   * - DR-6
     - A fixed cell current gives the largest step in percent in band 0, which broke 0.5 % at the fast corner.
     - Misses cell_step
     - Kstep about 0.225 % at 4 GHz with bias-referenced cell branches, so the step follows the band current.
     - The ring bench reports ``step_max_pct`` over every cell of every band and writes every cell step of band 0. The doubled-wire-load run (``make doubled``) repeats it.
   * - DR-7
     - 12 mV offsets on one-fin mirrors over a 100 ps reset overlap gave up to 62 ps of static phase error.
     - Misses static_phase_error
     - The overlap no longer reaches cp2, matched mirrors are repeated instances, and the budget is summed term by term.
     - The pump bench prints ``spe_ps`` and each seed's up-to-down ratio over 30 seeds at -40, 25 and 125 C (row ``static_phase_error``).
   * - DR-8
     - Lock stayed asserted with the array used up or the reference lost.
     - Breaks the product
     - Loss of lock also on a synchronised a[3] = 0 or a[30] = 1, and from a reference watchdog in the div_clk domain.
     - Cocotb cases for a used-up array and a stopped reference, and a model run whose ring moves to 125 C. Pending with the lock detector and the model.
   * - DR-9
     - The per-corner chain of benches took about 49 CPU minutes in series.
     - Misses the 30-minute CI aim
     - The transistor loop uses the two-run form, and its transistor run starts from the fitted lock code so that it runs beside the settling run. The pump bench is held to about 2 CPU minutes a corner and temperature, and the doubled-wire-load run is a make target.
     - Every bench prints ``cpu_s``. The CPU record in the README gives each bench's CPU time and the CI wall time.
   * - R2-1
     - With spread on and 4.0 GHz midway between band centres, the settled code can sit within a cell or two of a[3], so loss of lock fires in a healthy loop.
     - Breaks the product with spread on
     - The cell step was raised to about 12 MHz at typical (0.43 % worst in band 0 at the fast corner). The band search and the loss-of-lock test must still leave room for the spread depth plus one count of search error.
     - The ring bench reports the lowest code that spread reaches with 4.0 GHz midway between band centres (5.9 typical, 6.9 slow, 3.5 fast in the ring runs of this landing). The fast corner is still within a cell of a[3], so the case stays open under ``spread-midway-room`` in ``signoff/pending``. A spread-on logic case comes with the sequencer.
   * - R2-2
     - A resistor-referenced ring bias follows the supply, so a loop locked at 0.70 V can run out of array at 0.665 V with the band fixed.
     - Breaks the product inside its supply range
     - Not fixed. The bias was changed to a gate-source referenced core, which removed most of the temperature drift at typical but not the supply drift, because the rail PMOS sources have only about 0.3 V across them.
     - The ring bench prints ``drift_supply_mhz`` at every corner (105 to 121 MHz per 35 mV in the ring runs of this landing, against 134 to 226 MHz of room from mid-code). The case stays open under ``supply-drift`` in ``signoff/pending``.
   * - R2-3
     - The transistor loop can pass its lock row with a dead storage array, because the proportional path alone removes a phase error.
     - Leaves the integral path untested on transistors
     - The settling run starts with the array half a cell below its settled code, so the array must move to reach lock. A full cell was planned, but it doubles the settling run's CPU time.
     - The loop bench prints ``array_cells_moved``, held by the project row ``array_moves`` (at least a quarter cell). The settling runs of this landing's CI check moved the array by +0.46, +0.51 and +0.44 cells at typical, slow and fast. In the behavioural loop a dead array (I2 = 0) kept ``locked`` at 1 with a 169 ps offset and moved the array by -0.2 cells.
   * - R2-4
     - A free-running ring up to 1.5 % off frequency passes four windows of 64 counts within one.
     - Lock on an unlocked clock
     - Not built yet. Lock needs a running count difference that stays within one for 1024 cycles.
     - Pending with the lock detector.
   * - R2-5
     - Lock state is clocked by the reference, so a lost reference cannot clear lock.
     - Lock shown on a lost reference
     - Not built yet. The watchdog event must be latched in the div_clk domain and clear the lock pin asynchronously.
     - A stopped-reference logic case, pending with the lock detector.
