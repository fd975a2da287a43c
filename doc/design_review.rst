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
     - I_E, I_a, I_sub and the mean sink come from the flat current I_Z,
       and I_p, I_B, I_b and I_0 from the PTAT current I_U, so E_p and
       c are ratios and the amplitude spreads with rppd alone. The first
       cut had I_b on I_Z, which moved c with temperature, and took I_E
       from I_U for that reason.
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
     - every bench completing, shaper bench goal on the THD change; under
       mismatch the tran bench does not complete in two samples, which stop
       at V_H, where the squarer input carries a few nA or none (design
       failure 49)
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
     - 30 samples at the typical corner with 4 units per element gave a
       median THD of 3.82 % and a worst of 15.2 % (tran bench, schematic).
       The open-loop law keeps a worst of 30 above 1 % even at 256 units.
     - fatal
     - A shape calibration at every wake-up nulls the held second harmonic
       with a 7-bit DAC on I_a. The squarer loop and the I_sq1 output
       element use 16 units, so E_p, which the calibration cannot reach,
       stays within 5.3 % sigma.
     - ``thd_mismatch`` (30 samples), ``thd`` at every corner, tran goal
       ``h2_inphase``
   * - R14
     - The pedestal I_0 passes through vgmirror, so a held f(0) taken once
       at mid-scale reads 0.1 (c - c_mid) I_E at every other code and the
       search overshoots each correction by 25 %.
     - fatal
     - The three held values of each decision are taken at its trial code,
       so the pedestal term cancels in e. The calibration takes 21 steps of
       two timer periods.
     - tran and wake benches (code printed), ``thd_mismatch``
   * - R15
     - 66 dB over 1 kHz to 100 kHz on 0.110 I_E rms allows 1.75e-7 I_E per
       rtHz at each held point, and the plan gave three sources about that
       much each, which adds up to about 62 dB.
     - fatal
     - The noise is shared at each held point, the exponent path needs I_E
       of at least 120 uA and an I_sq1 peak of at least 110 uA, and the
       current table is redone to 620 uA. Not built yet.
     - ``snr`` row at three points and every corner, ``power`` row
   * - R16
     - Bias filters below 1 kHz relax with more than 150 us, so a bias error
       left when the bypass opens, or a DAC kick on a filtered line, outlasts
       the wake-up, and the plan took ready at 1.5 us.
     - serious
     - The filters stay bypassed until the release of C_T and open with a
       step of at most 0.1 % of I_E, the DAC units are steered at their
       drains, and ready is budgeted at 5 us. The drain steering is built,
       the filters are not.
     - wake bench rows, vgmirror bench figure of the DAC kick
   * - R17
     - A 4-unit I_sq1 output element sets E_p directly (5 % sigma), and
       ln N of a 4 : 32 core adds 2.6 %, so E_p spreads 7.5 %.
     - serious
     - The I_sq1 element uses 16 units like the loop. The PTAT core runs
       equal arrays of 24 units at an 8 : 1 MOS current ratio, so ln N
       holds 1.4 % from the HBTs and 0.6 % from the MOS ratio, and I_U is
       copied by MOS mirrors from the core branch.
     - noise bench goal ``ep_held`` at every corner, ``thd_mismatch``
   * - R18
     - The held shape moves e by 0.98 I_E per unit of u at the midpoint, so
       a quarter LSB is a V_M tap error of 0.035 % of the window, and a
       ladder built for 0.1 % costs 0.7 LSB at one sigma.
     - serious
     - The V_M tap has its own budget (0.03 % sigma) and is built from
       several wide rppd instances in common centroid.
     - triangle bench figure of the V_M tap under mismatch, shapedet bench

The benches and rows in the last column ran in the clean-clone runs of
`.ci/run` named in the README, section 2, on the schematic. The triangle
bench under mismatch runs outside CI: 30 samples at the typical corner
(signoff sim, schematic) put the V_M tap 0.015 % sigma from the midpoint
of V_H and V_L, within the 0.03 % of R18. The current table redone for R15
is not built.

Two minor findings were also taken into the plan. An amplitude read from a
held level looks settled before the oscillator starts, so amplitudes are
taken as (max - min) / 2 over whole periods between crossings, and the wake
script is tested on a held level. The cold V_BE was corrected to 0.84 V.

2. Findings on the first calibrated landing
===========================================

The landed circuit and its revised plan were reviewed in two more rounds,
by runs on a clean clone and by reading. The table below lists each finding
with what the project holds now. The state in the fix column was read from
the netlists and benches of revision f3d7b5f, and the runs named in the
last column are those of its clean-clone CI (README, section 2), on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The THD rows were taken at the stand-in's code, up to 3 LSB above
       the code that the circuit's own calibration finds.
     - fatal
     - ``thd`` and ``thd_stretch`` read the wake bench over the whole
       periods between VALID and EN falling, after the circuit's own
       calibration.
     - ``thd``, ``thd_stretch`` (missed at tt, 0.551 %); wake against tran
       codes in the README
   * - R20
     - The detector decides on unsettled samples and its first decision
       is wrong.
     - serious
     - Not fixed: the first decision is still wrong (design failures 33
       and 37). No dummy decision or strobe was found in the RTL or the
       detector schematic by a text search.
     - goal ``det_error`` (open, -2 LSB at tt)
   * - R21
     - Net CKB of shapedet has two drivers, one on CK and one on CALCLKH.
     - serious
     - Not fixed: both inverters still drive CKB.
     - not covered; open item review_findings
   * - R22
     - IUP_DET and IUP_TIM hang on the signal gate line PU and are
       switched at their drains.
     - serious
     - Not fixed: both are still mirrors on PU in ptat_bias.
     - not covered; open item review_findings
   * - R23
     - The noise floor misses 66 dB within 2.2 mW.
     - serious
     - I_E follows the flat I_Z, so the amplitude stays between 90.5 uA
       and 114 uA. Whether the other levers of the plan are built was not
       checked here.
     - ``snr`` (open, 57.8 dB at slow)
   * - R24
     - The noise bench's hold counts noise that cancels in running, and
       its .nodeset names a node that does not exist.
     - serious
     - Not fixed: C_T is held through 1 kohm at fixed levels, and the
       nodeset is still ignored. No jitter figure is built.
     - ``snr`` (open); open item review_findings
   * - R25
     - CI cost is not held by the design of the benches.
     - serious
     - The README records the wall and CPU time of the last clean-clone
       CI with the time of each bench.
     - open item ci_cpu_time (2169 s, 248.4 CPU-minutes)
   * - R26
     - The mismatch row takes the stand-in's code, not each sample's own
       detector.
     - fatal
     - Not fixed. A whole-circuit sample with its own calibration gave
       1.04 % THD, its code 4.6 LSB below its null (design failure 53).
     - ``thd_mismatch`` (open)
   * - R27
     - A hold through the calibration switches leaves the bias filters
       bypassed.
     - serious
     - The hold is through a resistor, not the switches, but at levels
       taken once from an operating point. Whether the filters are open
       was not checked here.
     - ``snr`` (open); open item review_findings
   * - R28
     - Held points exactly at the taps have no operating point.
     - serious
     - The noise bench holds u = 0.01, 0.5 and 0.975 with self-heating
       off. It does not print the u of each point.
     - ``snr`` (open)
   * - R29
     - The revision added CI work to a spent budget.
     - serious
     - The running rows read the wake bench. The tran bench still runs
       at slow and fast for its project goals.
     - open item ci_cpu_time
   * - R30
     - The calibration drives the coil past 1.5 times the amplitude.
     - serious
     - outstage has CAL-switched devices on its replica path. Whether the
       coil output stays off through the calibration was not checked here,
       and no figure of the largest coil current is built.
     - not covered; open item review_findings

The minor findings of these rounds stand as follows. The coil DC now meets
its goal at every corner (+1.1 % to +6.9 %, tran bench). The calibration
step count, the cascodes on the squarer's Q4 and Q5, the one-period THD of
the tran bench and the bare sizes were not looked at again. The half-LSB
DAC unit is not built, so the SAR ends 0 to 1 LSB below the null, and the
tracking time at the fast corner was not checked.

3. Findings on the built circuit
================================

The table below lists the faults found in the built circuit after the
reviews, with their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A code found at -40 C left THD at 2 % at 85 C, because the ladder
       sink and the I_a reference diode did not track I_U and I_Z.
     - serious
     - Stacked triangle reference, I_a diode of DAC unit fingers.
     - ``thd_drift``, ``thd_drift_slow`` (open)
   * - B2
     - Near the cosine crest the expamp follower runs at the I_sq1 pedestal,
       and its loop kept 58.7 deg at slow.
     - minor
     - 0.34 pF from the follower's gate to its source.
     - ``phase_margin_crest`` (stab_crest bench)
