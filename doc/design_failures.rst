========================
Ducova design failures
========================

Each note gives a failure met while the design was built, its cause and
the fix taken. Figures name the bench and corner that showed them, and all
of them come from schematic simulation.

1. Compensation weight drifting with temperature
================================================

The shaper bench fitted c = 0.287 at the slow corner and 0.441 at the fast
corner against 0.369 at typical. I_sq is PTAT, while I_E was taken from the
flat current I_Z, so the ratio I_comp / I_E followed absolute temperature.
I_E, I_sub and the outstage mean sink now come from the PTAT current I_U,
which makes every current of the shaper a ratio of PTAT currents. The
amplitude then spreads with V_T / R (design review R6), which the amplitude
rows hold at every corner.

2. Squarer gain error from output base currents
===============================================

With a plain follower in the squarer loop, the base currents of the two
output elements (2 I_sq / beta) flowed through the I_B element and gave a
square-law error of about 4 % at the peak. A servo now holds the I_B
element's collector current, so the base currents no longer load the loop.

3. Whole-circuit operating point
================================

The first whole-circuit transient stopped with "Transient op failed" at the
typical corner, and the operating points of the noise and stability benches
failed in gmin and source stepping. The transient benches now ramp both
supplies and the coil return from zero in 1 us, so their first operating
point is the trivial one. The operating-point benches run with the
simulator option rshunt = 1e12, which adds 1 Tohm from every node to ground
(a few picoamperes at 3.6 V, below the resolution of every row).

4. Triangle current below zero at the vertex
============================================

The triangle bench showed I_tri down to -115 nA for up to 120 ns at the
u = 0 vertex (fast corner). V_H dips by 10 mV to 15 mV at each comparator
decision, the R_t reference follows it, and the standing-current sink on
ITRI pulls the output below zero. The squarer's input stack then stalls
ngspice with self-heating on. The comparator tails now run from an RC-filtered
copy of their bias, the V_H reference is filtered, and the standing current
is removed by a sink mirrored from a replica of its own source. I_tri now
stays above zero (75 nA at its lowest at the typical corner, triangle bench).

5. Comparator clock counted twice in the sequencer
==================================================

With the logic bridge at thresholds of 0.4 V and 0.8 V, every slow edge of
the level-shifted clock passed through the unknown state, and Icarus saw two
rising edges (0 to x, x to 1), so VALID rose one period early. The bridge
now has equal thresholds at 0.6 V and has no unknown state.

6. Start-up ringing of the coil tank
====================================

At wake-up the coil and its 10 pF ring at 11 MHz with 870 uA peak before
the output devices damp them, within about 4 us (wake bench, typical
corner). The midpoint that the wake-up script crossed was taken from the
whole run, so it sat far above the settled swing and no period was found.
The midpoint is now taken from the last quarter of the run.

7. Measure with a parameter evaluated twice
===========================================

A .meas param line in a deck whose analysis is started from .control ran
twice, and the second pass printed "failed" for the pd figure. The pd deck
now computes its figure in .control.

8. Enable shifter undefined with the logic supply down
======================================================

Without VDDD, lvl_up left ENH at 0.35 V and ENBH at 0 V and the cell drew
156 uA. A weak NMOS now brings its latch up in the off state.

9. Stability fragments losing their vectors
===========================================

A .save line in one stability fragment restricts ngspice to the saved
vectors, so the loop nodes of the other fragments were dropped and their
measures found no vector. The stability deck saves every loop node it
measures.

10. Law constants low in the whole circuit
==========================================

The whole-circuit transient at the typical corner gave 3.1 % THD with the
second harmonic at 2.9 %, and a fit of the law to the coil current gave
E_p = 1.02 and c = 0.34, both about 9 % low. The threshold ladder carried
9.56 uA in place of 10 uA, so the window was 474 mV and I_p 19.1 uA, and I_sq
fell with its square. R_t was cut by 5 % (91.6 um long) to give I_p = 20 uA
at the measured ladder current, and the THD fell to 0.47 % (tran, typical
corner).

11. Squarer V_CE at the first enable
====================================

With the supplies up and EN rising, the squarer's I_B element reached 1.82 V
collector to emitter (wake bench, typical corner), because its cascode gate
came up from a ground-referenced replica before the base node of the output
elements. A PMOS follower now clamps the cascode gate to ITRI plus one V_SG,
and the peak is 1.24 V.

12. Bias noise, first attempt
=============================

The noise bench gave 55.2 dB at the triangle midpoint (typical corner), and
the breakdown put the PTAT core first. Degenerating every bias mirror and
low-passing the output mirror gates (bypassed until ready) cut the bias
share from about half of the noise power to 3.5 % and raised the midpoint
figure to 58.3 dB, which is still short of 66 dB. The same change broke the
operating point of the noise bench and left the PTAT outputs 1 % off for
milliseconds after the filter bypass opened, so it was not kept. The next
contributors are the triangle converter's NMOS mirrors and the I_E mirror of
expamp.

13. V_CE probes missing the bias core
=====================================

The generated V_CE probes read the top-level netlist line by line, so an
instance written over two lines (ptat_bias and tri_osc) lost its cell name
and the PTAT core's npn13G2 were not probed. Continuation lines are now
joined before the instances are read, and 18 collector-emitter pairs are
probed in place of 15.

14. PTAT core slow to settle at an 8 : 1 current ratio
======================================================

With equal arrays of 16 units and the core diode at 1.25 uA, the startup
bench showed the bias outputs 3.3 times too high 1 us after the kick and
settling within 1 % only 7.6 us after EN, while ready rose after 0.6 us
(typical corner). The core diode drove about 15 pF of mirror gates, which
put the loop pole near 400 kHz. The kick device was lengthened to 1 um by
10 um, the core current doubled to 2.5 uA at a 64 um2 diode, and the copies
taken from the core gate were halved in area for the same currents. The
outputs now settle 2.4 us after EN and ready follows at 3.6 us.

15. PTAT core latched with the diode on the Q1 side
===================================================

Moving the core's PMOS diode to the 8 I_Q branch, to raise its
transconductance, latched the core at 26 times its current (startup bench,
typical corner), because the cascode of that branch was then driven from
the Q2 side and the loop gain no longer fell below one. The diode was put
back on the Q2 branch.

16. vgmirror gain cannot exceed one
===================================

With a 4-unit I_sq2 element, I_sq2 is a quarter of I_sq1, and c needs a
vgmirror gain of about 1.7. The split pair of vgmirror hands the output
element a share I_a / I_b of the I_sq2 current, which stays below one, and
the DAC must reach 1.48 times its mid-scale value. The I_sq2 element uses
16 units like I_sq1, so the mid-scale gain stays at 0.415 and both output
paths are alike.

17. E_p low with the 16-unit squarer
====================================

The shaper bench fitted E_p = 1.08 at the typical corner with the 16-unit
loop and the new bias, against 1.14, and the coil amplitude fell to 90.4 uA.
R_A was lengthened from 5.43 um to 5.73 um and I_Z raised by 4 %, which gave
E_p = 1.13 and 98.7 uA (shaper bench, typical corner).

18. Calibration too costly to simulate
======================================

The first whole-circuit transient with the calibration took 1537 s at the
typical corner, against 154 s before, and 43 000 of its 54 000 time points
fell in the 25 us of calibration. Each timer edge cost about 150 points and
each edge that switched the level shifters and the detector 250 to 400
points. The calibration steps were cut to one timer period, with the
detector tracking in the low half of the period, and the three sample lines
and their level shifters were removed.

19. Replica cascode on the shared output bias
=============================================

The first replica output of outstage put its cascode on the VCP line of the
main output with a series switch at its drain. Each CALH edge kicked VCP by
338 mV and moved the coil current by about 14 uA, because the drain swing
coupled into the 2 uA VCP node. The replica now has its own cascode line,
switched at its bias and slewed by a 1.35 pF MIM capacitor over about 1 us.

20. Switching charge on the mean-sink bias
==========================================

Switching the replica cascode bias still rang the coil by about 3.9 uA,
because its 2 uA sink went between triode and saturation and dumped channel
charge onto IUP_OUT, which also biases the mean sink. The sink gate is now fed
through a long NMOS and a 1 pF MIM capacitor, and the ringing is 0.14 uA
(outstage bench, typical corner).

21. vgmirror gain 0.4 % low in the chain
========================================

The vgmirror tail was first sized on its own bench, and in the shaping chain
the gain came out 0.4 % low, which raised the DC-swept THD from 0.10 % to
0.17 %. The tail was trimmed in the chain itself (33.12 um), which brought the
THD back to 0.099 % (shaper bench, typical corner).

22. High comparator toggling during the hold
============================================

C_T waits exactly at V_H, the threshold of the high comparator, so that
comparator toggled during the hold and moved V_H, V_L and the bias by 2 mV to
4 mV, which put 0.15 % on the held midpoint. The comparator output is held
low while HOLD is asserted.

23. Ramp bowed by comparator gate capacitance
=============================================

Enlarged comparator input devices on C_T added about 0.3 pF that switched on
within 0.3 V of V_H, 4 % of C_T, and bowed the ramp by 0.5 % to 0.8 %. C_T,
V_H and V_L now drive matched followers only, and the comparator pairs sit on
the follower outputs.

24. Threshold offsets from the follower sinks
=============================================

The followers' 4 um by 2 um sinks matched to 3.5 % only, which put 3 mV to
4 mV sigma on each threshold and 0.5 % sigma on the triangle bottom.
Degenerated 8 um by 8 um sinks with 250 kohm, fed from their own reference,
brought the bottom to 0.2 % sigma (triangle bench, 10 samples).

25. V-to-I loop phase margin with larger loads
==============================================

Larger or degenerated converter loads, chosen for offset, took the V-to-I
loop down to 47 degrees and made it ring by 70 % at the vertices. The
original loads were kept with a 16 um by 8 um input pair and a 1.3 pF Miller
capacitor.

26. Low comparator firing late
==============================

V_L has a 74 kohm source, and comparator kickback sagged it by 4 mV to 5 mV
near the threshold, so the low comparator fired about 38 ns after the high
one. Followers on both references removed the difference.

27. Triangle bench stalling at the slow corner
==============================================

The triangle bench stalled at the slow corner in the squarer's output
elements ("temperature limiting function received NaN"). The bench returned
the squarer outputs to 0.75 V, below V_BE at -40 C, which saturated the
output collectors. A 1.2 V return made every slow run complete, and the
stability fragments were given the same return.

28. Power-down current from the logic supply
============================================

With the calibration sequencer and its level shifters, the pd bench gave
731 nA at the fast corner against 200 nA, of which 698 nA came from VDDD
(present design, schematic). An operating point of the sequencer's gate
netlist alone at the same corner (ff, 85 C, 1.32 V) draws 698 nA, so the
current is the leakage of its 146 standard cells, 27 of them flops, against 4
cells before. The sequencer now runs on a supply VDDS behind an hv PMOS
header that EN cuts (seq_header), with VALID clamped low. The gate netlist
behind the header draws 0.38 nA from VDDD at the same corner (operating
point of the two cells alone), and the pd bench gives 34.9 nA at the fast
corner (1.1 nA from VDDD).

29. Unequal tracking loads in the detector
==========================================

The f(0.5) pair loaded IREP with 2 pF and f(0) and f(1) with 1 pF each, so
the settling residuals did not cancel in e and the first decision at the
slow corner was wrong by 7 mV. A 1 pF companion capacitor now tracks with
f(0) and f(1) and is reset between uses.

30. Held detector plates leaking at 85 C
========================================

Switch charge pushed the held bottom plates up to 0.14 V below VSS, and an
n-channel half of the bottom switch leaked into the held plate, so the error
followed the sample order (0.27 LSB either way at the fast corner).
Half-size dummies, 96 fF to VSS on each bottom plate and a PMOS-only bottom
switch removed the dependence.

31. Detector switch ordering
============================

The ground switch closing before the compare switches opened cost 0.22 LSB
at the slow corner, and the track switch opening within 0.3 ns of the bottom
switch let its charge reach the bottom plate (0.15 LSB at the fast corner).
The bottom switch now waits for the compare signal and the track switch opens
about 3 ns after it. The 1 um by 1 um bottom-to-preamplifier switches had not
equalized the plates by the end of the compare period at the slow corner
and were widened to 2 um by 0.45 um.

32. Timer drawing current while off
===================================

Parking the timer comparator output high drew 140 uA through its PMOS input
pair while the timer was off. The output is now released 150 ns after
enable instead.

33. Detector on the one-period schedule
=======================================

After the calibration steps were cut to one timer period, the shapedet bench
gave a decision error of -2 LSB with two flips and 271 uA of supply while on
(typical corner), against -0.06 LSB on the two-period schedule it was
designed for. The whole-circuit run at the typical corner on the same gating
found a code that nulled the in-phase second harmonic, so the bench and the
detector timing at 0.25 us of tracking must both be examined. It is not
mended yet.

34. Cost of the calibration in a whole-circuit transient
========================================================

With the calibration in the wake-up, a 20 us run of the tran deck took 16.5
CPU-minutes at the typical corner (37 000 time points, schematic). The
sequencer's XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole
circuit, and every timer edge then costs about 500 time points through the
timer, the level shifters, the detector switches and the tap switches. With
trtol 7 (set xtrtol=7) the run stopped with a time step too small in an HBT of
the squarer or of vgmirror about 7 us in, at the first tap switching, and so
did trtol 3 and reltol 1e-3. trtol 7 with a 5 ns step limit ran through the
calibration with 21 000 points in 22 us, and KLU saves about 20 % per point.
The wake bench now runs with these settings and takes about 15 CPU-minutes at
each corner. The tran bench, which runs 33 times in CI, could not carry the
calibration in time, so it finds the held-shape null on operating points
(note 35) and runs the circuit at that code.

35. Operating point of the whole circuit
========================================

No operating point of the whole circuit was found with HBT self-heating on:
gmin and source stepping fail and the transient operating point stops in the
PTAT core's Q1 array, whose temperature limiting function receives NaN. With
self-heating off the operating point is found in about 10 s, except with the
replica output switched in (CAL high), where it again fails. The tran bench
therefore reads e on the held coil current with CAL low, over a DC sweep in
which each point starts from the last, and takes the transient with
self-heating on. The noise bench, with the gate netlist of the sequencer,
found no operating point with self-heating on or off. It now uses the
sequencer stand-in of the tran bench with self-heating off, and is mended as
note 36 says. The tran bench's transient does start from an operating point
with self-heating on, at the held state with CAL low (note 38), but in two
of 30 mismatch samples that operating point is not found either.

36. Held sweep of the noise bench
=================================

With the stand-in and self-heating off, the operating points of the noise
bench were found, but its DC sweep of the held C_T level stopped at its last
point, u = 1, where the window comparator sits on its threshold: gmin and
source stepping failed and the transient operating point stopped in the PTAT
core (signoff sim, noise, tt, 535 s with the failed point). The held record
was then lost, and the fit could not run. A second fault in the deck read the
sweep's scale, whose name is v-sweep, as v minus sweep, so u was never formed.
The sweep now ends at u = 0.975, the end of the span that held_shape.py fits,
and the scale is quoted. The bench then ran through at tt in 191 s (E_p held
1.195, SNR 58.9 dB at the triangle midpoint).

37. Detector bench stopping at a compare edge
=============================================

The shapedet bench stopped with a time step too small at 16 us at tt, on the
output node of the bench's bias mirror, which had no capacitance but its
drain junction. A capacitance of 200 fF on that node, the wiring of a bias
line to the detector, lets it run through at tt, slow and fast. The first
decision, 2 us after CAL rises, is still wrong at every corner (note 33), so
the decision error reads -2 LSB; the later decisions flip between +0.125 and
+0.25 LSB at tt. With KLU, or with 17 decisions of a quarter LSB in place of
33 of an eighth, the bench again stopped with a time step too small, at 38 us
on the same node and at 24 us on the mirror's gate, so it keeps its 33
decisions without KLU (about 500 s a corner).

38. Cost of CI and the start of the tran bench
==============================================

The first clean-clone run of `.ci/run` with the calibration in place took
2485 s on 8 cores and 278 CPU-minutes, against 30 minutes and 180
CPU-minutes. The 33 tran runs took about 60 % of it. Each started from zero
supplies, released C_T at 8 us and measured from 18 us, and 15 of the 30
mismatch samples stopped with a time step too small in the squarer's Q1a
near the triangle bottom. The supply ramp rings the coil tank (20 uH and 10
pF, 11 MHz, Q of about 1100, decay time 32 us), and that ringing sets the
time step for tens of microseconds.

The tran bench now starts from the operating point with C_T held at V_H (the
same operating point that ngspice had already solved at the DC levels of the
sources), releases C_T at 1 us, uses KLU, and measures the first whole
period after 1.5 us, which ends by 25 us down to 75 kHz. On the typical deck
the figures from 2 us on agree with those from 18 us on the old deck to
0.001 pp of THD. The null search on operating points still takes about 95 s
of each run at tt, since every one of its six points needs gmin stepping. A
finely stepped search with the tap and code drives blended between states
took longer (118 s), because the level shifters still switch at once, and a
looser reltol during the search did not shorten it. A 20 ns step limit then stopped the
fast corner in Q1a at 9.9 us (sparse) or 27 us (KLU), and neither a larger
iteration limit nor a smaller gmin helped. A current tolerance of 100 pA
let the fast corner run through with a 20 ns limit, but the operating point
of the slow corner then failed. A 10 ns step limit runs through,
with 0.255 % THD against 0.253 % before. Trapezoidal integration also ran
through but moved the in-phase second harmonic by 0.06 pp, so gear stays.

The power-down bench started from zero supplies as well and took 500 s
averaging the current at 15 us to 20 us. It now starts from the operating
point at full supplies and averages over 5 us to 10 us of a 10 us transient,
54 s at the fast corner. It reads 29.5 nA against 34.9 nA before; the
difference is the charging that had not ended 15 us after the ramp.

39. Null search bent by a clipped trough
========================================

Under mismatch the tran bench's null search, at codes 32 and 96, set sample 3
to code 50 and a THD of 3.46 % (in-phase second harmonic -3.12 %). At code 32
the held trough of that sample needs more current than I_exp(1) + I_comp(1)
gives (50.25 uA against an I_sub of 53.2 uA, from an expamp ratio of 0.925
and a vgmirror ratio of 0.81), so the output diode ran dry and e read -9.5 uA
where the straight line through the DAC gives about -31 uA. The SAR's own
decisions, run on operating points, set 68, and the THD is then 0.32 %. The
search now reads e at codes 64 and 127, where the trough keeps its current.
The chip's own SAR tries low codes only below a null under 64, but a sample
with its null just under 64 and little trough margin could lose bit 5 in the
same way; the trough margin at low codes is left open.

40. First period after release at the slow corner
=================================================

In the clean-clone CI of revision fe70755 the tran bench, which now measures
the first whole period after release, read 0.411 % of THD and -0.22 % of
in-phase second harmonic at the slow corner, against 0.365 % and -0.17 % on
the old deck, which measured two periods from 18 us after a start from zero
supplies. The typical and fast corners agree to 0.002 pp. The slow corner
(-40 C) is therefore not fully settled one period after the release, so its
figures read high. The row is met with either reading.

41. Null search and transient stopped under mismatch
====================================================

With the expamp arrays at 16 units, six of 30 mismatch samples of the tran
bench stopped on a time step too small, every time reported at an HBT of
the PTAT core (xq1_1 or xq4 of ptat_bias): three in the null search, one at
the operating point of the transient and two in the transient, at 11 us and
21 us, both at a cosine peak. A null search that stopped after three of its
six points had also set code 127 from the points it had. The probed bias
nodes stayed flat to 10 uV up to the stop, so the core itself did not move,
and which samples stopped changed with every numerical setting tried:

* A nodeset of 55 mV on the emitter of the core's N side let two searches
  through.
* Self-heating off in the 49 HBTs of ptat_bias, which carry at most 2 uW
  each (0.02 K with the kit's thermal resistance), let one transient through.
  Five other samples then stopped.
* gmin at 1e-11 S, ten times the default, let four of those five through,
  and three other searches then stopped.
* Six separate operating points in place of the DC sweep found the point at
  which the sweep's first step had failed in one sample, but the typical
  corner's own first point then had no solution.

Only the nodeset is kept. The tran bench now stops before the transient
when a sweep leaves fewer than six points. About five of 30 samples stop in
each setting, and the cause is not found.

42. Converter loop margin with longer loads
===========================================

To cut the share of the V-to-I converter loads in its offset, the loads and
the second-stage PMOS were lengthened from 4 um to 8 um together with a
32 um by 16 um pair. The phase margin of the tix loop fell from 70 deg to
23 deg at the typical corner (stab bench), and the held levels settled to
only 4.6 % in 1 us (triangle bench). Loads of 6 um with a 24 um by 12 um
pair still gave 47 deg, and the 32 um by 16 um pair on the original loads
gave 57 deg. The loads keep 2 um by 4 um. A 24 um by 12 um pair left
64 deg at the typical corner but 57.6 deg at the fast corner (note 45), so
the pair keeps 16 um by 8 um.
Run again on revision 999da5b, a 32 um by 16 um pair on 4 um by
8 um loads (two each) gave 56.7 deg at the typical corner and 41.6 deg at
the fast corner, and a turnaround residual of 23.1 ns at the typical corner
against 8.7 ns (stab and triangle benches, signoff sim at the three
corners), so it was taken back.

43. Comparator delay from larger pairs and loads
================================================

Window comparator pairs of 36 um by 18 um (high) and 36 um by 15 um (low),
with loads of 18 um by 18 um and 20 um by 40 um, made the comparators
400 ns slower at the typical corner, and the triangle ran at 80 kHz with
the vertices 200 ns and 410 ns past the thresholds (triangle bench). Pairs
of 30 um by 15 um on the original loads still added 35 ns and took I_tri to
-43 nA at the bottom. The delay also follows the tail current, and 5 % more
tail current moved both vertices by 5 ns, or 0.09 % of I_p. The pairs and
loads keep their sizes. Tail mirrors lengthened from 2 um to 4 um at the
same W/L drew 4.8 uA more supply current, because the kit's hv NMOS carries
19 % more current at 4 um than at 2 um for the same gate voltage (PMOS 8 %
less), so they keep their sizes too.

44. Held levels slowed by larger standing-current devices
=========================================================

The standing-current source and its replica were enlarged to 32 um by
16 um and the sink pair to 24 um by 48 um, for a smaller spread of the
pedestal. At the slow corner the held levels then moved by 0.053 % of I_p
between 1 us into a step and its end, against 0.025 % before, and the held
midpoint read -0.022 % against -0.004 % (triangle bench). The original sizes
gave 0.022 % and -0.004 % again. These devices keep their sizes.

45. Larger followers and converter pair bent the running shape
==============================================================

To bring the triangle bottom and top under 0.1 % sigma, the followers of
C_T, V_H and V_L in wincomp went from 24 um to 32 um square, the converter
pair from 16 um by 8 um to 24 um by 12 um, and C_T and R_z were resized to
keep the frequency. Under mismatch (triangle bench, 30 samples at tt) the
bottom fell from 0.277 % to 0.240 % sigma and the top from 0.233 % to
0.221 %, still short of 0.1 %. In the whole circuit the THD rose from
0.160 % to 0.262 % at tt and from 0.231 % to 0.453 % at fast (tran bench,
in-phase second harmonic +0.29 % at fast), and the converter loop kept
57.6 deg of phase margin at fast, under the 60 deg row (stab bench). The
followers alone gave 0.419 % at fast and left the typical operating point
without a solution. Both changes were taken back. The degenerated ramp
sources (MNC, MNP and MNCR at 32 um square over 1 Mohm, MPC and MPRL at
40 um square over 250 kohm) are kept, since they leave THD and phase margin
as they were and take the rise against fall time from 0.098 % to 0.063 %
sigma.

46. Output diode dry at the trough under mismatch
=================================================

In the clean-clone CI of revision bba74a3, mismatch samples 17 and 20 gave
12.98 % and 2.95 % of THD. At their codes, 24 and 22, the output diode of
outstage had no current left at the cosine trough. Their expamp output to
reference area ratios were 0.853 and 0.900 (4 units each, 7.1 % sigma),
and their squarer gains 1.072 and 1.061, which raise E_p and lower
I_exp(1). At the null, I_comp scales with I_exp, so I_exp(1) + I_comp(1)
fell below the fixed I_sub. QR and QO of expamp now have 16 units each
(3.5 % sigma), with the wire loads on BREF, ISQ1, CREF and COUT raised,
and R_A is refitted from 390 ohm to 372 ohm, because the larger arrays drop
less across their emitter and base resistance. The shaper bench then fits
E_p = 1.142 at tt, 1.137 at slow and 1.151 at fast, and the trough margin at
fast rose from 0.084 to 0.094 I_E. With the arrays at 16 units and R_A at
385 ohm, 25 of 30 samples ran (signoff sim at tt, schematic), from 0.18 %
to 0.60 %, and five stopped on a time step too small (note 41). With R_A at
372 ohm and the degenerated ramp sources of note 45, 28 of 30 ran, from
0.187 % to 0.596 % (median 0.299 %), and two stopped in the null search.
More trough margin costs G_o times as much supply current, and the supply power is
within 0.1 % of its limit.

47. Null search and transient operating point under mismatch
============================================================

In the clean-clone CI of revision 999da5b, mismatch samples 10 and 11 of
the tran bench gave no value. Sample 11's null search stopped at its last
point, and the bench stopped as note 41 has it. Sample 10's sweep stopped at
its first point and left no vector at all, so the point count could not be
read, its test did not act, and the transient ran at the default code: only
the errors in its log kept the sample out of the row. Run alone (ngspice on
the decks of the two samples, schematic), both sweeps finished with itl1 =
300 and itl2 = 200, and also with gmin at 1e-11 S, and the two settings
gave the same held currents to 0.012 uA. A sweep run again after a stopped
one, without a reset, stopped again.

The transient's operating point, with self-heating on, was less forgiving.
At its code 45, sample 10 found none in the default setting and found one
with the raised limits or with gmin at 1e-11 S. With the raised limits in
the transient too, sample 4 found none (it finds one in the default), and
with gmin at 1e-11 S in the transient the fast corner found none. A retry
in another setting leaves the first run's errors in the log, and signoff
counts a run with errors as one without a value. The raised limits in the
sweep alone were then run in the clean-clone CI of revision 7885158: samples
10 and 11 finished their sweeps, sample 10 found no operating point for its
transient, and the sweeps of samples 14, 20 and 28, which finish in the
default limits, stopped, so 26 of 30 samples gave a value, and the run took
1929 s and 213.5 CPU-minutes against 1684 s and 176.9 before. The tran bench
keeps the default limits. It counts points and the transient's end time
from vectors first set in the const plot, so a sweep that leaves no vector
stops the bench before the transient. The cause in the PTAT core (note 41)
is not found.

48. Triangle bottom and top above 0.1 % sigma
=============================================

Notes 42 to 45 enlarged the converter, comparator and standing-current
devices to bring the triangle bottom and top under 0.1 % of I_p sigma, and
each change was taken back for phase margin, comparator delay, settling or
THD. To find what is left, `make triangle-sensitivity` runs the triangle
bench at the typical corner once as it is and once for each of 39 MOS
devices of tri_osc and wincomp with its threshold moved by 1 mV, and
weights each change by the kit's threshold sigma of that device
(doc/triangle_sensitivity.md, written by scripts/vth_sensitivity.py,
schematic). The threshold part of the sigma is 0.189 % of I_p for the
bottom and 0.227 % for the top, against 0.277 % and 0.233 % from 30
mismatch samples. The converter's pair (0.080 % each) and loads (0.062 %
each) give 0.142 % for the bottom and 0.151 % for the top, since its offset
moves both alike. The high comparator's pair (0.064 % each), the followers
(0.038 % each) and its tail (0.032 %) come next for the bottom; the low
comparator's loads (0.077 % each), its pair (0.051 % each), the followers
(0.041 % each) and the unit MNWB that sets its tail current (0.075 %) for
the top. The converter alone is above 0.1 %, and halving its offset takes
four times the pair and load area, which the tix loop did not keep stable
(note 42). Within this loop's compensation and the 2.2 mW supply, sizing
leaves the bottom and top above 0.1 %; an offset-cancelled converter and
comparators would be the next step. The THD under mismatch stays within its
1 % row with these figures (0.187 % to 0.596 % over 28 samples, note 46).

49. Operating points at the triangle bottom under mismatch
==========================================================

Of the stops of notes 41 and 47 and of the runs below whose point is known,
all but one lie at a state with the converter input at V_H (u = 0): the
first and the last points of the null search, the transient's operating
point with C_T held at V_H, and the transient at a triangle bottom, at a
cosine peak. The exception is a step from u = 1 to u = 0.5. At V_H the
squarer's input branch carries only what is left between the converter and
its standing current, so its HBTs run at a few nA or none. The typical
circuit holds ITRI at 0.91 V there (null search, first point, no self-
heating), samples 10 and 11 at 1.0 V, and samples 3, 5, 20 and 24 at 0.17 V
to 0.24 V with the branch cut off. Sample 24 also holds the branch cut off
at the transient's operating point, and there, with self-heating on, ngspice
reports a temperature of NaN in the first iterations whichever single HBT is
given self-heating, and the operating point is lost. Which samples stop does
not follow the branch current, though. Samples 10 and 11 carry more than the
typical circuit, sample 3 is cut off and never stopped, and of the 14
samples whose held bottom in the triangle bench lies within 0.07 % of I_p of
zero (30 samples at tt, signoff sim), 6 stopped in one setting or another,
against 5 of the other 16. The cause is not found.

Runs of the tran deck of single samples (ngspice on the signoff run decks,
or on the same decks with the typical models, schematic) showed the
following.

* KLU found no operating point for the transient in samples 10 and 11, and
  none in any sample or at tt once C_T was pulled off V_H, where the default
  solver found one.
* Nodesets of every node from the typical operating point let the first
  point of sample 10's search converge without stepping and cut the typical
  first point from 13.7 s to 2.6 s. The held currents and the THD at tt were
  the same to all printed digits.
* With the high code at 112 in place of 127, sample 11 finished its search,
  and samples 17 and 19 stopped in it.
* A DC sweep that moves every drive gradually between two taps still needed
  gmin stepping at each level-shifter change and took 125 s at tt.
* Holding C_T at u = 0.01 and 0.99 by a bench source in place of the taps
  moved the code at tt from 58 to 57 and the THD from 0.163 % to 0.301 %,
  since one code moves the in-phase H2 by about 0.2 %, so the search must
  hold the taps as the calibration does. Moving C_T from tap to tap through
  a bench source with the triangle running stopped at tt at V_H, where the
  high comparator sits on its threshold.
* With the triangle running from the start and C_T held near V_H by a bench
  source, the high comparator turned 70 mV late after the release and the
  V_CE maximum rose from 0.86 V to 1.03 V.
* The transient started with C_T pulled a few mV below V_H through 1 kohm
  against the hold switch and let go after 100 ns, with the default solver
  and the nodesets, gave the same code and THD at tt (58, 0.1626 %). Over
  the 30 samples (signoff sim at tt) 27 gave a value: samples 10, 17, 19
  and 24 ran, samples 11 and 18 stopped at the search's last point, and
  sample 29 stopped in the transient at 11.4 us, at the first triangle
  bottom after the release.

No setting gives all 30 samples, and the tran bench keeps its setting,
which gives 28 of 30.

50. Shape balance moving with temperature
=========================================

The held-shape null of the tran bench's search moved with temperature by
about 0.07 LSB per kelvin: from 63.4 at -40 C to 58.5 at 27 C and 55.3 at
85 C with typical transistors, from 65.0 to 55.3 at ss and 3.0 V, and from
62.2 to 53.3 at ff and 3.6 V. The code is found once, at the rise of EN, so
a part that woke cold and ran hot left the null by 8 to 10 LSB. With the
code of 27 C held and the circuit run at 85 C, the THD was 1.06 % at tt,
and with the code of -40 C run at 85 C it was 2.01 % at ff (ngspice on a
deck with the steps of the drift bench and the netlists of revision
0462bc3, schematic).

The currents at the three held taps (tt, code 58, the taps stepped in a
transient, schematic) showed two ratios that should have been flat:

* The triangle amplitude against I_U, 1.975 at -40 C, 2.019 at 27 C and
  2.047 at 85 C. The wincomp ladder sink MNL copied the reference diode MNR
  of tri_osc, but its cascode held its drain at 0.24 V to 0.33 V against
  the 0.63 V to 0.70 V of the diode, and its ratio moved from 0.940 to
  0.974 over the range. Through I_p squared this moved E_p and c by 7 %
  together, worth about -12.8 LSB of null.
* I_a against I_E, 0.0676 at -40 C and 0.0645 at 85 C. The vgmirror
  reference diode MP1 was 40 um by 4 um, and the fixed part and the DAC are
  fingers of 1 um by 20 um, so the copy ratio followed the difference of
  their thresholds, worth about +6.3 LSB.

The rest (squarer I_B and vgmirror I_b against I_U, R_A against R_1) adds
up to about -1.5 LSB. The triangle reference in tri_osc is now two stacked
diodes of the same size, MNX on MNR, and the ladder sink's cascode gate
takes the top of the stack, so MNL and MNR see the same V_DS at every
temperature. The ladder current then rose by 4 %, and the ladder units were
shortened from 71.51 um to 68.74 um, which puts the window, the frequency and
E_p at 27 C back where they were. MP1 of vgmirror is now 194 fingers of the
DAC unit. With both, the triangle amplitude against I_U stays at 2.019 and
I_a against I_E at 0.0656 within 0.2 % from -40 C to 85 C, and the null
moves from 59.5 to 58.3 at tt, 59.8 to 58.5 at ss and 59.7 to 57.4 at ff.

The drift bench (signoff sim, schematic) then gave, for the code found at
one end of the range and the circuit run at the other, 0.646 % (-40 C to
85 C) and 0.409 % (85 C to -40 C) at tt, 0.542 % and 0.706 % at ff, and
0.407 % from 85 C to -40 C at ss. From -40 C to 85 C at ss and 3.0 V it
gave 2.18 %, with 0.87 % of quadrature second harmonic: at 85 C and 3.0 V
the V-to-I converter runs out of gate drive near V_L and the triangle
current clips at its peak, whatever the code. That row stays open until the
converter keeps its drive there.

The tran bench's in-phase second harmonic at slow went from -0.126 % to
-0.190 %, past its goal of 0.15 %, although the running shape now differs
less from the held shape. The held null at slow moved from 65.03 to 59.77,
and the SAR keeps the last code below it, so 0.77 LSB is left where 0.03
LSB was (one LSB is about 0.19 % of in-phase second harmonic).

51. Tran bench operating points after the stacked reference
===========================================================

With the stacked triangle reference of note 50, the tran bench at tt gave no
value for 6 of its 30 mismatch samples (signoff sim, schematic). KLU found
no operating point for the transient of samples 9, 10, 17, 19 and 23, and
sample 24's null search stopped at its second point. A second try in the
deck with the other setting does not help, because signoff voids a run on
any ngspice error, the first try's included. Run alone (ngspice on the decks
of these samples, schematic), the default solver let samples 9, 10, 17, 19
and 23 through. With the default solver, sample 24's search stopped at gmin
= 1e-12 and ran at 5e-13 and 2e-13, while sample 9's search stopped at 1e-13
and ran at 5e-13 and 2e-13. The tran bench now runs with the default solver
and gmin = 5e-13. In the clean-clone CI of revision 0abe89f it read 27 of
30 samples, from 0.159 % to 0.638 %: samples 1 and 2 stopped in the null
search and sample 25 found no operating point for the transient, none of
which had stopped before. The 33 tran runs took 122 CPU-minutes there,
against about 85 with KLU.

52. Expamp follower loop at the cosine crest
============================================

The stab bench opened the expamp loop only with the triangle at u = 0.5, fed
from 10 uA bench currents. Near V_H the triangle current falls to zero and
I_sq1 to its pedestal, so the NMOS follower MN2 on the reference bases ran at
3.9 uA at slow (ss, 3.0 V, -40 C), with g_m = 0.11 mS. Its pole on the base
node, loaded by the 16 reference bases and, through R_A, by the 16 output
bases, fell to about 8 MHz and took 48 deg at the 36 MHz crossover. The
stab_crest bench (the chain on its own bias, C_T held at u = 0.01, both
loops opened by a voltage and a current injection) gave 58.69 deg at slow,
62.18 deg at tt and 64.03 deg at fast.

Three changes were tried on the stab_crest deck at u = 0.01, 0.5 and 1 at
the three corners (ngspice on the signoff-made decks, schematic). A 65 um
square compensation capacitor (6.3 pF) gave 62.3 deg at slow. A longer
R_Z (600 ohm, zero near 60 MHz) gave 74.4 deg at slow, but moved the
crossover at u = 1 to 164 MHz. A capacitor from the follower's gate to its
source puts a zero on its pole: 0.15 pF gave 72.7 deg or more, 0.34 pF 84.0
deg or more, with the crossover kept at 37 MHz to 84 MHz and at least 22 dB
of gain margin.

expamp now has CFF, a 15 um square MIM capacitor (0.34 pF) from EXPBUF_I to
BREF. With it (signoff sim, schematic) stab_crest gives 89.08 deg at slow,
86.36 deg at tt and 84.66 deg at fast for the expamp loop, and the stab
bench's expamp loop at u = 0.5 gives 83.0 deg to 96.0 deg. The trough margin
at fast (0.0994 I_E), the SNR at slow (57.82 dB), E_p of the held shape at
slow (1.2167) and the in-phase second harmonic at slow (-0.188 %) did not
move by more than their last digit (shaper, noise and tran benches, signoff
sim, schematic).

The clean-clone CI of revision a318f3d, the first with CFF, failed: the drift
bench's null search at tt and -40 C stopped at its third point, after gmin
stepping, source stepping and the transient operating point had failed at
the PTAT core. Run alone, the same deck with 400 Newton iterations for the
operating point and the sweep (itl1, itl2) in place of 100 and 50 completed
every point by gmin stepping, and so did the six drift runs (signoff sim,
schematic), with the same nulls and THD figures as before CFF to the last
digit. The drift bench now sets both limits to 400.

In the same CI the tran bench read 25 of its 30 mismatch samples. With CFF
in the netlist the seeded draws are not those of earlier revisions: sample
9, rerun with CFF shrunk to 1 nm square, found its null at code 57 where it
had found 54. Sample 9 then stopped at 11.26 us on a time step too small
whether CFF was 15 um or 1 nm square.

53. Detector decision error under mismatch
==========================================

The thd_mismatch row was read from the tran bench, whose samples run at the
code that the sequencer stand-in finds by an ideal decision, so it could not
show the detector's own error. The whole circuit at tt (3.3 V, 27 C, VDDD
1.2 V, both supplies ramped in 1 us, EN raised at 3 us through 1 kohm with
a 2 ns edge, the coil of 20 uH with Q = 10 at 100 kHz and 10 pF returned to
1.65 V), every block on transistors and calibrating itself through
shapedet, caltimer, the level shifters and wake_seq, was run on three seeded
mismatch draws of revision 34ec2da (ngspice, schematic). Over whole periods
after VALID it gave 0.52 %, 1.04 % and 0.23 % THD, at codes 62, 74 and 40.
These runs are not one of the project's benches; they were not repeated for
this note, and CI does not run them.

In the draw at 1.04 % the held-shape null lies at 78.6, so the detector left
the code 4.6 LSB low. At the three corners without mismatch the same
detector leaves the code about 2 LSB low (shapedet bench, README section 2).
Runs of the same setup, also not repeated here, put the THD slope at about
0.17 % per LSB below the null and found that the failing draw, held at its
own null, meets 1 %. The miss therefore comes from the detector's decision
error, which grows under mismatch. It is not mended: the thd_mismatch row is
missed and stays open.
