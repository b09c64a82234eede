Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst corner. A second reading of the plan and the specification added five cases (R2-1 to R2-5), a review of the first transistor loop added six more (R3-1 to R3-6), a review of the logic, model and corners added eleven (R4-1 to R4-11), and a review of the rebuilt bias added five (R5-1 to R5-5). Each accepted fault is listed here with the test or run that covers it. A run that is not built yet names the part that will carry it, and the part stands in ``signoff/pending``.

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
     - The pump bench prints the pair's drift signed, positive toward the resting cell's own rail (``drift_mv_per_us`` the least and ``drift_max_mv_per_us`` the largest over the 30 seeds at -40, 25 and 125 C; +0.95 to +167 mV/us at every corner and temperature in the pump runs recorded in the README). The ring bench prints how far one cell branch is on at 0.15 V and 0.55 V. The model bench's 50 us steady-lock run gives ``lock_offset_max_ps`` and ``midswing_clamps`` at every corner, and the planted fault ``tests/faults/bleed_wrong_rail.patch`` (bleed toward the wrong rail) must fail ``clean_handover``.
   * - DR-3
     - With ext high the fourth 2/3 cell kept dividing, so a 16 or 17 after an odd run of 14 and 15 closed after 8 or 9 VCO periods.
     - Breaks the product with spread on
     - divext holds the fourth cell in its end-of-cycle state while ext is high and releases it with the fb-timed fall of ext.
     - The divider bench prints ``miscounts`` over a fixed 14 to 17 sequence and 1000 MASH cycles at frac 0.96 at every corner (row ``divider_sequence``). The planted fault ``tests/faults/free_fourth_cell.patch`` leaves the fourth cell free and must fail that row.
   * - DR-4
     - The band search failed parts whose target lay up to 9.2 counts from the nearest mid-code, against a 6.1-count limit.
     - Misses cold_lock
     - FAIL only beyond 3/8 of a band span plus 2 counts, with the span in a register. A used-up array fails ACQUIRE.
     - The logic bench's cases ``midway`` (4.0 GHz midway between two band centres locks) and ``beyond_last_band`` (cal_fail set with band 15 held), against the bench's loop plant. The model bench's cold start (row ``cold_lock``) runs the same RTL against the model fitted at each corner, from enable through the band search to lock. The ``midway`` and ``beyond_last_band`` cases are not run against the fitted model.
   * - DR-5
     - The crossover, not the closed-loop bandwidth, was set to 3 MHz, so bandwidth and peaking held only with exact trims.
     - Misses bandwidth_high and peaking
     - Closed-loop bandwidth centred at 3 MHz with Icp1 R = 0.17 V and wz near wc/10, 4-bit trims in 1/16 steps, Cprop fixed at 0.5 pF.
     - Model rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` at every corner. The 1/16 steps of the plan became 3/16 for cp1 to reach 3.06x.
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
     - The logic bench's cases ``array_used_up`` (lock clears within 6 cycles of a[3] falling) and ``reference_stopped`` (lock clears within 12 div_clk cycles). The planted fault ``tests/faults/watchdog_not_latched.patch`` leaves the watchdog event unlatched and must fail ``logic_bench``. A model run whose ring moves to 125 C is not built.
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
     - Lock needs a running count difference that stays within one for 1024 cycles, besides the four windows.
     - The logic bench's case ``free_running`` (a ring 1 % off never reads as locked and ACQUIRE times out).
   * - R2-5
     - Lock state is clocked by the reference, so a lost reference cannot clear lock.
     - Lock shown on a lost reference
     - The watchdog event is latched in the div_clk domain and clears the lock output asynchronously.
     - The logic bench's case ``reference_stopped`` and the planted fault ``tests/faults/watchdog_not_latched.patch``.
   * - R3-1
     - The prop PMOS's current is referenced to nothing, so Kprop was 0.50, 1.45 and 3.20 GHz/V at ss, tt and ff, and at ss even the top trim leaves the closed-loop bandwidth near 1.5 MHz.
     - Misses bandwidth_low and bandwidth_high
     - TRIM_TABLE indexed by band and trims widened to 0.25x to 3.06x (cp1) and 0.125x to 1.06x (cp2), with the table chosen for 15 % margin to every bandwidth and peaking limit at the worst settled position (``doc/failures/bandwidth-trim-range.md``). The NMOS pair on prop is not in the ring yet, so the trims carry the whole sixfold spread and the case stays open under ``kprop-spread``.
     - The model bench prints ``bw_min_mhz``, ``bw_max_mhz`` and ``peaking_db`` after trim at every corner (2.64 to 3.37 MHz and at most 1.27 dB over the three corners in the model runs recorded in ``doc/records``, commit a3716e9). The ring bench prints ``kprop_ghz_per_v`` at every corner.
   * - R3-2
     - The vband and vcell replicas hold their drain at their gate while the real sources see VDD minus the rail, so a 35 mV supply step moved the ring 105 to 121 MHz, and the band search can leave the code where only about 60 MHz remain to a[3].
     - Breaks lock inside the supply range
     - Each replica (a band branch's switch and source; three, later six, cell switches and sources) has its drain held at the ring's rail by a five-transistor amplifier that drives vband or vcell, so the sources' current no longer follows their drain voltage (commit 129e39a). The band plan was rebuilt for the room (``doc/failures/hold-room-band-plan.md``): a band step of 160 uA on a base of 650 fins, a cell current of 10 uA plus 1.25 uA a band step, cell sources of 8 fins and the core's reference device where the rail current holds over temperature (commit 85bd6f7). The proportional path still rests at VDD/2 and moves the ring through Kprop, and the core's output still moves about 1 % for 35 mV (``doc/failures/bias-core-supply.md``), so the fast corner's room stays negative under ``sdpll:spec:hold_room``.
     - The ring bench prints ``drift_supply_fast_mhz`` (8 ns after the step, the filtered line held), ``drift_supply_dc_mhz`` (each supply from its own operating point), the larger as ``drift_supply_mhz``, ``temp_span_mhz``, the worst settled codes and ``hold_room_mhz`` at every corner, held by the project row ``hold_room`` (at least 0; +18.95, -7.34 and -68.69 MHz at tt, ss and ff in the CI check of commit d7c6e9b, pending), and ``spread_room_cells`` for the row ``array_room_spread`` (at least one cell above a[3] with spread on and 4.0 GHz midway between bands; 5.75, 7.67 and 3.43 cells).
   * - R3-3
     - The cell threshold trips at 0.35 V while the branch is half on at 0.45 V, and the branch is steep, so Kb ran 4x to 24x of the plan within 0.1 V of b and Ki reached 4.4x nominal at tt.
     - Misses peaking
     - A replica threshold at the branch's half-current point and a linearised branch (largest Kb over 10 % to 90 % of its current at most twice the mean). Not in the ring yet; the widened cp2 trim (down to 0.125x) holds peaking in the meantime, at the cost of the steady-lock offset at ff (37.4 ps against 40).
     - The model bench takes Ki at the worst settled position of the active cell, with both cells moving during hand-over, and prints ``peaking_db`` (1.20, 1.26 and 1.27 dB at tt, ss and ff in the model runs recorded in ``doc/records``, commit a3716e9). The model bench logs Kb in 10 mV steps of b over the whole travel and prints ``kb_max_over_mean`` (1.98, 1.91 and 2.00 at tt, ss and ff in the CI check of commit 8c6abfe); Kb is taken there from the branch's DC sweep and the ring's cell step, in the model bench rather than the ring bench, which has no branch sweep.
   * - R3-4
     - run in divext rose while co3 was high when ext fell into a modulus with p[2] = 1 (23 after 15 counted 15), and the divider was never run at the ring's top frequency.
     - Breaks moduli 8 to 31
     - run passes through a latch that is open only while co3 is low, and the stopped fourth cell is preset from p3 (without it, 24 to 31 after a modulus below 16 counted 8 short). The divider is checked at 1.2 times the ring's top frequency at each corner.
     - The divider bench's fixed sequence takes every modulus from 8 to 31 after one from each side of the ext boundary, plus 9 periods at 1.2 times the ring's top frequency (7.16, 5.48 and 9.09 GHz), at every corner (row ``divider_sequence``, 0 miscounts at every corner in the CI check of commit 9d152dc). The planted fault ``tests/faults/free_fourth_cell.patch`` failed that row in the same check.
   * - R3-5
     - The transistor run's pre-run was another netlist, its count took the worst period including the correction, its sign compared two periods, its spur came from an unwindowed FFT over the correction, and ``check_end`` accepted a run 4.6 reference cycles short.
     - Leaves the lock rows unjudged
     - An en-low pass of the same deck, gated at 10 ps of fb period, places the reference, and the lead is checked at 100 ps within 20 ps. Counts run between fb edges after the correction, the sign is taken against the en-low pass, the spur comes from detrended edge times, and a run may end at most one time step short. The ring fit settles each code for 2 ns.
     - ``tests/test_measure.py`` (``edge_spur`` known sideband, factor 2, sign, drift, garbled input) and ``tests/test_spice.py`` (``check_end``). The loop bench prints ``div_count``, ``fb_period_shortening_ps``, ``ref_spur_dbc`` and ``power_mw`` from the transistor run at every corner.
   * - R3-6
     - The CPU budget left out the loop bench's two transistor passes, the model bench at every corner and the planted faults, which together reach about 600 CPU minutes.
     - Misses the CI limit
     - Per-bench budgets, KLU in every transient deck, the en-low pass cut to the cycles it needs, and CI aimed at 60 minutes. A 200 ps settling step stopped the settling run and is not used (``doc/failures/loop-settling-step.md``). After a CI run past 120 minutes, both loop runs keep only eight array cells around the active one on transistors and hold the rest at their rails, and the divider bench runs its sequence in parts side by side (``doc/failures/ci-over-time-limit.md``).
     - Every bench prints ``cpu_s``, and the README's CPU table gives each bench's CPU time and the CI wall time (33.5 minutes in the CI check of commit e6bed10, where the loop, ring, pump, model and logic benches met their budgets). The divider bench, over its budget, stands in ``signoff/pending`` (``divider-cpu``).
   * - R4-1
     - After lock only two missed windows, a[3]/a[30] or the watchdog cleared lock, so with both pumps dead and the reference 0.3 % or 1.2 % off, lock stayed set for 8192 cycles.
     - Breaks the lock output
     - The running difference of the div_clk and ref_clk counts is followed after lock, from the sample that grants lock, and a move of 2 or more is a loss event.
     - The logic bench's cases ``dead_pumps_reference_slow``, ``dead_pumps_reference_fast`` and ``dead_pumps_reference_far`` (reference at 4012, 3988 and 4048 ps after lock with the pumps dead; lock cleared after 672, 340 and 172 cycles against 1024 in the run of commit 508706b).
   * - R4-2
     - Spread ran on through PRESET, SEARCH, ACQUIRE and TRIM after a clear of enable or a loss with auto-restart, so the band search counted a spreading divider.
     - Biases calibration
     - A halt, set whenever the state is not LOCKED and synchronised into div_clk, returns the triangle to its top and holds the MASH at 16 at once. The smooth stop is kept for a clear of spread_en while LOCKED (``doc/failures/logic-spread-outside-locked.md``).
     - The logic bench's cases ``spread_through_reenable`` and ``spread_through_auto_restart`` (modulus 16 through the whole new calibration) and the checks "triangle halt" and "chain halt" of ``tests/test_logic_mash.py``.
   * - R4-3
     - One sample of a[3] = 0 in LOCKED dropped lock, and one sample of a[1] = 0 in ACQUIRE set cal_fail, while the a bits are comparator outputs that can toggle on a cell near its threshold.
     - Breaks lock and calibration
     - Each of the four array events must hold for four synchronised reference cycles in a row (``logic/sdpll_event_filter.sv``).
     - The logic bench's cases ``array_glitch_locked``, ``array_held_locked``, ``acquire_glitch`` and ``acquire_array_held`` (one- and three-cycle pulses are ignored, four-cycle pulses act after 6 cycles).
   * - R4-4
     - The spur and power were taken over the transistor run's last eight periods, while fb still led by 75 to 13 ps, so the printed spur was a pull-in figure.
     - Mislabels ref_spur and power
     - ``ref_spur_dbc`` and ``power_mw`` come from a locked segment of the whole transistor deck that starts from the settling run's final b voltages, prop and offset, placed by an en-low pass of its own deck, over eight reference periods. The lead segment keeps ``div_count`` and ``fb_period_shortening_ps`` and prints ``lead_ref_spur_dbc``.
     - ``tests/test_loop_segment.py`` (start state and reference placement from a settling record, garbled records and states fail, known-answer locked figures) and the ``offset_drift`` tests of ``tests/test_measure.py``. The loop bench prints both segments' spur and the locked segment's offset drift at every corner (in the CI check of commit c6330c0: locked spur -73.7, -66.9 and -62.0 dBc at tt, ss and ff, lead segment -49.0, -59.0 and -42.4 dBc). The segment's offset still drifts by up to 29.8 ps (ss) in that check, which R4-11 repairs; it stands in ``signoff/pending`` under ``locked-spur-drift``.
   * - R4-5
     - The repairs R3-1 to R3-3 were carried by the widened trims, not by the ring and bias, which are still the first cut.
     - Margins
     - The ring's and bias's own repairs. The bias is rebuilt (R3-2, R4-6 to R4-9). The bias's mirrors already run at two to four times the minimum length, and the jitter estimate showed the replicas' noise to be thermal (flat from 1 to 10 MHz), so no device was lengthened further. Kprop and the integral gain referenced over the range (R3-1, R3-3, R4-10, R4-11) come next, and stand in ``signoff/pending`` under ``kprop-spread``, ``crossings`` and ``loop-at-table-trims``.
     - To come: project rows for hold room, Kprop against its design value, Ki spread and lock-offset margin, the crossings rerun and the transistor loop at the table's trims.
   * - R4-6
     - The band current carries the bias core's and replicas' current noise into the rail, amplified about 260 times and unfiltered, so the bias sets the loop's jitter.
     - Misses jitter
     - The core's output m is filtered into mf by Rfilt (4 MOhm) and Cfilt (16 pF to vss), with Nbypass closed while preset is high; PRESET lasts 640 reference cycles (2.56 us), which cold_lock_us counts. The pump references and every replica sink take mf. The band replica runs at 2.88 mA, a mirror ratio of 1.33 to the rail at band 11, and the cell replica at 180 uA plus 22.5 uA a band step, so that their thermal noise, which reaches the rail times the mirror ratio, keeps the bias group under 1 ps (four attempts in ``doc/failures/bias-replica-noise.md``; the replicas cost about 1.4 mW).
     - The model bench prints ``jitter_bias_ps`` and logs every device's share at every corner (project row ``bias_jitter``, at most 1 ps; 0.875, 0.806 and 0.954 ps at tt, ss and ff in the CI check of commit d7c6e9b, with the whole estimate at 1.07, 0.96 and 1.28 ps against the 5 ps of ``jitter``). The ring bench's power-up run prints ``preset_settle_pct``, the rail current's distance from its final value at the end of PRESET with the capacitors at +10 % and the resistors at +15 % (project row ``preset_settle``, at most 0.5 %; 0.264, 0.452 and 0.136 % in the same check). The cold start row counts PRESET (13.08 us at every corner).
   * - R4-7
     - A filter on vcell or a rail-referenced vband would bias each trial of the band search by up to 3.4 counts.
     - Biases calibration
     - vband and vcell are the replica amplifiers' outputs with only their compensation capacitors (to VDD), and only m, whose target moves with neither the band nor the supply, is filtered; its bypass is closed through SEARCH.
     - ``make bandstep CORNER=C`` (benches/bandstep.py) steps the band in the search's order and timing on the ring and bias transistors with the resistors at +15 % and the capacitors at +10 %, and compares each trial's count with that band's settled count (within 0.5 count); the records are ``doc/records/bandstep-C.txt``. With the threefold replicas of commit 28f0bf7 the worst trials were 0.009 and 0.012 count at tt and ss, and the fast corner's run stopped on a timestep too small at its step from band 12 to band 10 (``doc/failures/bandstep-fast-timestep.md``), so R4-7 is open there for the final bias; with the replicas of commit bf1d29e it had passed at 0.001 count.
   * - R4-8
     - A small resistor and large capacitor on the bias line leaves the resistor's own noise as the floor (2.7 to 3.0 ps at 30 pF).
     - Misses jitter
     - Rfilt is 4 MOhm and Cfilt 16 pF, values set from the arithmetic of R4-8 and written beside the devices: a corner near 2.5 kHz, and the resistor's own noise after the loop 0.16 to 0.39 ps over the corners.
     - The jitter estimate prints the filter resistor's own share as ``jitter_filter_ps`` and logs it beside the bias group at every corner.
   * - R4-9
     - With the supply correction behind a filter, a 35 mV supply step moves the ring by the uncorrected amount until the filter settles, past a[3] or a[30] from the worst settled code.
     - Breaks lock inside the supply range
     - The replica amplifiers correct the supply within nanoseconds and nothing filters their outputs; Cvband and Cvcell return to VDD and Cfilt, on the NMOS gate line mf, to vss. Only the core's own supply drift reaches the rail through the filter, with its time constant of 49 to 81 us.
     - The model bench (``sdpll/supply.py``) measures on the ring and bias transistors the fast and settled drift at both worst settled codes and the rail current's response after a 100 ns supply edge, then runs the model in lock through +35 mV and -35 mV steps with 100 ns edges from each code, and prints ``supply_step_events`` (array events, losses of lock and runs whose array does not come to rest, counted over the steps that stay within 0.665 to 0.735 V; project row ``supply_step_events``, 0) and ``supply_step_offset_ps``. In the CI check of commit d7c6e9b: 0 events at every corner, peak offsets 533, 442 and 884 ps, and 3.17, 4.20 and 0.39 cells of room left at tt, ss and ff. A step that leaves the supply range is run and its events printed apart as ``supply_step_events_outside_range``.
   * - R4-10
     - An NMOS prop pair in weak inversion keeps gm/I's 1/T, so the fast models at -40 C and at 125 C in the same band differ 1.7 times in Kprop.
     - Misses bandwidth and peaking at a crossing
     - Kprop referenced over temperature at a fixed band. Not built yet (``kprop-spread``, ``crossings``).
     - To come: Kprop at every corner and crossing that lock in one band, and their ratio.
   * - R4-11
     - The transistor ring runs 1.5 to 3.5 MHz away from the fitted ring, so the locked segment's offset walks during its eight periods.
     - Makes the locked spur read optimistic
     - An en-low pass from the same state, the active cell's b corrected by the measured period error, and the segment counted only if its offset moves less than 5 ps. The en-low pass, the correction (for the lead segment too: the storage voltages are set again from the fitted ring at 4.0 GHz times the measured period ratio, ``tests/test_loop_segment.py``) and the printed drift are built; the 5 ps gate is not.
     - The loop bench prints ``locked_offset_drift_ps`` at every corner (-3.0, -12.6 and -0.9 ps at tt, ss and ff in the CI check of commit d7c6e9b, with the transistor ring 8300, 5400 and 12600 ppm off the fitted one before the correction; the locked segment takes the lead segment's ratio). With mf held through the start-up the ring ran 351, 676 and 376 ppm off, and the drift was -6.1, -10.7 and -5.2 ps (loop bench of commit 34d70ca outside signoff). To come: the 5 ps gate and a known-answer test with a planted 2 MHz mismatch that must be rejected.
   * - R5-1
     - Every current of the ring's rail and the pumps is copied through single instances, so one sigma of the specification's 12 mV a device moves the rail current by 12 to 19 % and Icp1 by 19 %, and at ss the top of the cover fell below 4.4 GHz on four of six seeds.
     - Band cover and bandwidth under mismatch
     - Built in part. The core drives Rref through PMOS pass units on a gate line that is not a diode, so every PMOS copy and every NMOS copy of mf sits on a source resistor (0.15 V and 0.1 V), and every current-setting device of the bias is a set of repeated unit instances (note "Single-device mirrors moved the rail and pump currents by 12 to 19 % per sigma"). Summed over the bias's devices one sigma now moves the rail current by 4.9 to 7.3 % and Icp1 by 4.7 to 6.2 % over the corners, against the plan's 3 %, so the band plan keeps the rest as margin at the cover's ends (``mismatch-three-percent``). cp1's and cp2's own mirrors are still single devices and now set the pumps' spread. Their rebuild from degenerated units met the model's mismatch rows at tt and ss outside CI and missed the peaking at ff (1.603 dB), and it did not land because the loop and model benches do not run with it yet (note "Pump mirrors rebuilt from degenerated units, not landed").
     - The ring bench's band ends over eight fixed seeds with 12 mV on every transistor of the bias and the ring, rows ``cover_low_mismatch`` and ``cover_high_mismatch`` (three seeds at ff's band 0 first found no operating point, and the retry now holds each seed's own bias solved alone, with a power-up from 0 V where that fails too, note "Three seeds found no operating point at the fast corner's band 0"). The model bench's bandwidth and peaking after trim with Icp1, Icp2 and Kprop from the same seeds' DC operating points of the bias, cp1, cp2, the storage cell and the ring, rows ``bandwidth_mismatch`` and ``peaking_mismatch`` (missed through cp1's and cp2's mirrors, in ``signoff/pending``). Figures in the README, Mismatch.
   * - R5-2
     - Band 0 with no cell on runs above 3.6 GHz at the fast models, 0.735 V and 125 C, a point inside the specification's ranges that the crossings did not include.
     - Band cover
     - An 80-fin source unit with seven base units and one unit a step: band 0 at that point runs at 3.334 GHz, and band 15 with every cell on at 4.752 GHz at ss (note "Band 0 above the cover at the fast models, 0.735 V and 125 C").
     - The ring bench's run at that crossing (``doc/records/crossing-ring-ff-125c-0v735.txt``, schematic, commit 744c5de): band 0 with no cell on at 3.334 GHz, and 3.237 to 3.458 GHz over the eight mismatch seeds (worst seed 6), against 3.6 GHz.
   * - R5-3
     - The cell replica amplifier has little phase margin at ff_0v735_m40c and band 0 (about 28 degrees by hand).
     - Minor
     - The hand estimate did not hold: the run gave 63 degrees with the threefold replica. The unit rebuild cut it to 53 degrees, and Cvcell went from 1.5 to 2 pF. At band 0 the amplifiers' tails carry only 0.65 to 0.68 of their current, and two attempts to resize them were withdrawn (``replica-tail-headroom``, note "Replica tails starved at the lowest rail, and a false settled point").
     - The ring bench breaks each amplifier's loop at its sensing gates with Tian's two injections, at bands 0 and 15 with the rail at the ring's running voltage, and prints ``phase_margin_deg`` (row ``replica_phase_margin``, at least 45 degrees; ``tests/test_replica_loop.py`` for the arithmetic).
   * - R5-4
     - The bias starts from a dead supply only through the prop device, and mf charges through the bypass from the core's one 10 uA copy, so the slow corners settle with little margin in PRESET.
     - Minor
     - The m line now carries 39 uA, four times the old copy, and charges Cfilt through the bypass in PRESET.
     - The ring bench's power-up run with the rail free on a load fitted to the whole ring, at bands 0 and 15 with the passives' spread, prints ``preset_settle_pct`` (row ``preset_settle``). ``make powerup-check`` compared it with the whole transistor ring at tt and ss, band 0, before the unit rebuild (``doc/records/powerup-*.txt``: 0.221 against 0.261 % and 0.514 against 0.522 %).
   * - R5-5
     - A fresh clone of commit bf1d29e took 95 minutes of CI on 8 cores, the loop bench its critical path at 55 to 72 CPU minutes a corner.
     - CI aim
     - The locked segment takes the lead segment's ring ratio in place of its own trial pass, the model bench runs its supply steps, edge noise and jitter estimate side by side, both benches fit the cell and pulses beside the ring, and the settling deck and the pulse deck leave out the bias's rail feeders (``doc/failures/loop-bench-ci-aim.md``). The loop bench takes its block fits from the model bench's runs through the run cache, which a planted fault's copy shares; the transistor decks hold mf through the start-up, so the lead segment's first 20 ns en-low pass stands without a correction (``doc/failures/loop-uic-filter-kick.md``). The matching issue added the bias's units and the mismatch runs, which took the ring bench from 18 to 28 to 33 CPU minutes a corner (``ring-cpu``).
     - The README records CI's times (CPU time). The check of commit d7c6e9b took 58.4 minutes; the spec stage of the check of commit 744c5de took 49.1 minutes against 44.1. Under ``taskset -c 0,1`` a check of commit b8fad08 took 188.6 minutes and passed, against 100 (``ci-two-cores``). A check of commit 4a4f103 on a machine that gives about twice the CPU time took 89.4 minutes (spec stage 4578 s, OPEN) and failed in its faults stage on a cache fault, fixed after it (``doc/failures/run-cache-shared-folder.md``).
