==============================
Ducova design review findings
==============================

1. Findings on the plan
=======================

The plan was reviewed by reading and calculation before any circuit was
designed. The table below lists each finding with its failing case, its
severity, the fix taken into the plan and the bench or run that covers it.
Severity is fatal (a binding row cannot be met), serious (a row is at risk
at a corner) or minor.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two synchroniser flops and three counted periods after the first
       comparator edge put VALID at 65.6 us at the slow corner.
     - fatal
     - EN and ready clear ``wake_seq`` asynchronously, the clear is released
       through two flops, and VALID rises on the third rising comparator edge
       after ready (t_ready + 2.5 T).
     - wake bench rows ``valid_time`` and ``valid_margin`` at every corner
   * - R2
     - The comparator turnaround delay moves the triangle bottom off the
       squarer zero by 2 f t_d of full scale, and the V-to-I follower cuts
       off below V_L.
     - fatal
     - R_z in series with C_T fires the comparators R_z C_T early, the
       converter keeps a standing current, and 4 t_d is part of the
       frequency centring.
     - triangle bench goals (bottom, top, turnaround) and the ``thd`` row
   * - R3
     - A MOS mirror on I_sq puts picofarads on a node whose current falls
       to zero, which gives 2 % to 6 % THD.
     - fatal
     - No MOS mirror on I_sq. One translinear output element per user, a
       pedestal I_0 at each output collector, and both paths alike.
     - shaper bench goal on the path delay, ``thd`` row
   * - R4
     - A large output mirror gate lags at the cosine trough, where its input
       falls to 0.03 I_E.
     - serious
     - The mirror is sized for speed and I_sub leaves at least 0.1 I_E at
       the trough.
     - shaper bench goal on the trough margin, ``thd`` row
   * - R5
     - The exponent path noise misses 66 dB at -40 C and at the triangle
       bottom, which the bench did not probe.
     - serious
     - Noise is budgeted at the slow corner, the exponent path is held to
       2.2 nV/rtHz, and the noise bench holds C_T at the bottom, midpoint
       and peak.
     - noise bench, ``snr`` row at three points
   * - R6
     - V_T / R sets the amplitude, which spreads to 67 uA and 139 uA
       against rows of 65 uA and 140 uA.
     - serious
     - Planned: I_E, I_a and I_sub from the flat current I_Z. Simulation
       showed that this moves c with temperature, because I_sq is PTAT, so
       I_E, I_sub and the mean sink come from I_U, and the amplitude
       follows V_T / R (tran bench on the schematic: 65.0 uA at the slow
       corner, 130.1 uA at the fast corner).
     - ``amplitude`` rows at every corner
   * - R7
     - A glitch on ready stops the comparator clock, so VALID stays high
       while the coil carries a constant current.
     - serious
     - Ready low clears ``wake_seq`` at once and C_T is held.
     - logic bench cases (not built yet, listed in ``signoff/pending``)
   * - R8
     - HBT self-heating stalls ngspice at zero current and cold.
     - serious
     - Self-heating stays on. The pd bench sets ``hbt_selft = 0`` with its
       reason.
     - every bench completing, shaper bench goal on the THD change
   * - R9
     - ``d_cosim`` draws no supply current, so the pd bench cannot see the
       1.2 V domain.
     - serious
     - The pd bench runs ``wake_seq`` as its gate netlist on the kit's
       standard-cell SPICE and sums both supplies.
     - ``powerdown_current`` row
   * - R10
     - The relaxation core has no stable DC state, so the loop gain is
       taken at a rail.
     - serious
     - C_T is held through a bench source and resistance at u = 0.05, 0.5
       and 1 with the latch parked.
     - ``phase_margin`` row
   * - R11
     - Whole-circuit transients fill most of the CI time.
     - serious
     - tran measures five whole periods from 30 us, and the CI wall time is
       recorded in the README.
     - CI wall time
   * - R12
     - With a 10 % area sigma per npn13G2 instance, the open-loop law has a
       median THD of 3.6 % at n = 4.
     - fatal
     - None inside the plan. The row stays pending with its measured
       distribution.
     - ``thd_mismatch`` row, 30 samples at the typical corner
   * - R13
     - The specification binds THD under mismatch before trim, and a
       second-harmonic servo on I_a is the known remedy (0.4 % to 0.9 %),
       yet the plan leaves it out. Squarer gain sigma of 20 % / sqrt(n)
       needs n of at least 25 to keep E_p within the servo's 12 % range at
       three sigma.
     - fatal
     - Not built yet. The servo, with its wake-up, stability and noise
       budgets and n chosen against its range, is listed in
       ``signoff/pending`` and changes vgmirror, the core and the model.
     - ``thd_mismatch`` row once the servo exists

Two minor findings were also taken into the plan. An amplitude read from a
held level looks settled before the oscillator starts, so amplitudes are
taken as (max - min) / 2 over whole periods between crossings, and the wake
script is tested on a held level. The cold V_BE was corrected to 0.84 V.
