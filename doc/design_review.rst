Design review of the div2 plan
==============================

The plan was reviewed before design work by readers who had only the
specification and the plan, and a second reading of the plan added the cases
D1 to D4. Each finding below held for the plan as it stood and is kept with the
change it caused and the run that covers it. Where that run is not built yet,
the entry says so and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - With the input coupled off chip, vg charged 3 to 7 pF a side from the
       replica's 50 uA and took 130 to 300 ns to reach 1.05 V at slow, so the
       tail had no headroom and lock time failed at every corner.
     - high
     - The primary's center tap goes to vss, the input is coupled on chip
       (``div2_couple``) and vg carries only its decoupling, the coupling MIMs
       and the input-pair gates.
     - divide bench, every corner: ``vg_settle_ns`` and ``gate_settle_ns``
       beside ``settle_ns`` (row lock_time)
   * - R2
     - A seed placed only at the start of the run rang down to about 1 nV in
       the 10 ns of bias start, so growth needed about 20 e-folds and low-power
       lock took 52 to 90 ns.
     - high
     - A seeded differential noise current, sized by a ``.noise`` run for the
       tank's kT/C, runs on the tank from en onward in every run.
     - every bench deck (seed sizing printed as ``seed_sigma_na``); divide
       ``settle_ns`` at slow and fast
   * - R3
     - A model of the infinite-time threshold lies about 20 MHz outside the
       edge that a 100 ns bench finds, which uses most of the 50 MHz agreement.
     - high
     - The model predicts the bench's own criterion: growth from the seed to
       50 mVpp within the run.
     - not yet covered: the model is not built (pending ``model``)
   * - R4
     - The tank spread was understated: MIM, junction and overlap corners move
       the centre by -5 % at slow and +5.6 % at fast, not 4 %.
     - high
     - Spread restated from the kit; one tank code for both modes, centre near
       4.85 GHz.
     - lock bench prints ``tank_centre_ghz`` at every corner; lock rows
   * - R5
     - A low-power pump of g2 = 2.5 G missed lock_lp_high at slow and
       lock_lp_low at fast, and the pump falls about 15 % at 85 C.
     - high
     - r = g2/(2G) of at least 2.0 (low power) and 2.4 (wide) at typical.
     - lock bench, lock_lp_low at fast and lock_lp_high at slow; r is printed
       once the model exists
   * - R6
     - The swing of a parametric divider falls to zero at its lock edge, so a
       design sized to the edges gave 0.1 Vpp at the output at 4.967 GHz.
     - high
     - Band edges 40 % above threshold in low-power mode; the next-stage load
       is stated and used on every bench.
     - band bench, row swing, every corner
   * - R7
     - With r just meeting the fast low edge, growth at 4.88 GHz took 33 ns,
       53 ns in all.
     - medium
     - Growth rate of at least 3.8e8 /s at 4.88 GHz at every corner.
     - divide ``settle_ns`` at every corner; crossings not yet run
       (pending ``crossings``)
   * - R8
     - An ideal ibias source cannot be stopped by the IP, and a next-stage
       load on the IP's supply adds 1.2 mA to its figures.
     - high
     - ibias from a kit pfet mirror whose reference has its own bench supply;
       the load on its own supply; IP figures only through 0 V sources in the
       IP's vdd and ibias pins.
     - sleep bench at fast (pd_current); divide power rows
   * - R9
     - The planted fault replica_always_on could not fail pd_current, because
       the replica stack stays cut by its off tail copy.
     - medium
     - Replaced by ibias_switch_missing, which leaves about 50 uA flowing in
       sleep.
     - not yet covered: the fault is not planted (pending
       ``fault_ibias_switch_missing``)
   * - R10
     - The CPU count left out the fault reruns and the serial bisection.
     - medium
     - The four lock edges run in parallel; sleep is 200 ns at a 1 ns step;
       CPU and wall time are recorded.
     - README, CPU time per bench and corner and CI wall time
   * - R11
     - A configuration of kind models runs no DRC or LVS, so it cannot sign off
       a drawn block.
     - not a fault
     - Each drawn block gets its own configuration of kind analog.
     - not yet covered: no block is drawn (pending ``layout_div2_core``,
       ``layout_div2_bias``)
   * - D1
     - A lock search confined to the model's edge ±40 MHz reports its bound
       when the true edge lies outside, so lock rows and the agreement row pass
       on a wrong figure.
     - high
     - Every search must hold one locked and one unlocked simulated point
       around its edge, widens its bracket until it does, and fails with no
       figure when it cannot.
     - lock bench at every corner; ``tests/test_lock.py``
   * - D2
     - The growing component of the seed is Gaussian, so one noise record can
       start several times above a low-probability start: about 12 % of
       wake-ups lose 5 ns against a one-sigma start.
     - medium
     - For each mode the divide bench adds a run that starts from a tone of
       2 % of the kT/C amplitude, placed in the phase at which the noise run
       locked, which is taken as the growing phase, with no noise. Both runs'
       settling is held to 50 ns. At tt the low start adds 1.2 ns (wide) and
       2.0 ns (low power), because the growth is fast.
     - divide ``settle_ns`` of the low-start runs at every corner (row
       lock_time)
   * - D3
     - Tank switch nodes held weakly at vss follow the swing to -0.4 V and turn
       off units on; held firmly, they make the code do nothing.
     - high
     - Switch nodes go to vdd through large poly resistors when a unit is off
       and to vss when it is on; ``div2_tank`` has a vdd port.
     - lock bench: tank AC at all four codes, row tank_code_step (at least
       1 % a code). The off-unit transient at fast with 0.45 V a side is a
       block run outside CI.
   * - D4
     - vg also charges the two coupling MIMs and the input-pair gates, about
       1.2 pC at slow, which the replica's 0.1 mA takes 12 ns to deliver.
     - high
     - vg, gp and gn are held at vdd in power-down and the replica's M1 copy
       discharges them after en, with its full overdrive. The coupling MIMs
       went from 0.46 to 0.30 pF a side.
     - divide ``vg_settle_ns`` and ``gate_settle_ns`` at every corner, rows
       bias_start_vg and bias_start_gates (10 ns)
