# Ducova

Ducova is a sine-excitation macro for an inductive position-sensor chip on
IHP SG13G2. It drives the excitation coil (20 uH, Q = 10 at 100 kHz, returned
to 1.65 V) with a 100 kHz cosine current of 100 uA peak, and has power-down and
a sequenced wake-up with an output-valid flag. The cosine is made from a
triangle by the exponential approximation: the triangle current is squared in
an npn13G2 translinear loop, driven through an exponential amplifier, and its
residual square-law error is cancelled by a translinear variable-gain mirror.

    I_shape(u) = I_E * (exp(-E_p u^2) + c u^2),   u = I_tri / I_p,   E_p = 1.14, c = 0.369

## 1. Block diagram

    EN --> lvl_up --> ENH/ENBH (every power-down switch)

    ptat_bias --I_U (PTAT), I_Z (flat)--> every block
        |
        +--READYH--> tri_osc (C_T hold)          lvl_down --> wake_seq --> VALID
                     tri_osc + wincomp --CLKH--> lvl_down --^
                        |
                        +--I_tri--> squarer --I_sq1 + I_0--> expamp ---I_exp---+
                                            --I_sq2 + I_0--> vgmirror --I_comp--+--> outstage --> IOUT

The blocks and their topologies are listed below.

| cell | topology |
|------|----------|
| tri_osc | current-starved relaxation core on a 6.32 pF MIM C_T with R_z in series, degenerated charge and discharge sources steered to dump nodes, C_T held at V_H until the release, Miller OTA and PMOS follower V-to-I converter with a standing current, input switched to C_T or to the V_H, V_M and V_L taps, NMOS reference of two stacked diodes |
| wincomp | window comparator on followers of C_T, V_H and V_L, rppd threshold ladder of 6 + 6 wide units in common centroid with the V_M tap, ladder sink cascoded from the top of the stacked reference, NOR SR latch |
| squarer | four-element npn13G2 translinear loop with a servo on the I_B element, loop and both output elements of 16 units, 8 uA PTAT pedestal at each output |
| expamp | npn13G2 exponential amplifier, reference and output elements of 16 units, reference element at I_E with an NMOS follower driving R_A and a capacitor across the follower, cascoded output element |
| vgmirror | translinear variable-gain mirror, gain I_a / I_b, 7-bit PMOS current DAC on I_a steered at its drains, reference diode of DAC unit fingers |
| outstage | cascoded PMOS diode at the summing node, 36 : 5 cascoded PMOS mirror into IOUT, I_sub source, cascoded NMOS mean sink, switched 1 : 1 replica output for the detector |
| shapedet | replica load, bottom-plate sampled MIM capacitors for f(0), f(1) and two for f(0.5), offset-stored preamplifiers, latched comparator |
| caltimer | MIM capacitor between two rppd thresholds with switched PTAT currents, about 2 MHz, on only during calibration |
| ptat_bias | delta-V_BE core on equal npn13G2 arrays of 24 units at an 8 : 1 MOS current ratio, flat current from I_U and V_BE / R, start-up, ready timer, power-down switches |
| lvl_up | cross-coupled hv level shifter, 1.2 V to VDDA |
| lvl_down | hv input shifter, VDDA to 1.2 V |
| seq_header | hv PMOS header on the sequencer supply, cut while EN is low, VALID clamp |
| wake_seq | SystemVerilog sequencer: EN and ready clear it at once, 7-bit shape calibration by successive approximation, VALID on the comparator edge that ends the first ramp after release |

The top-level ports are listed below.

| port | direction | domain | function |
|------|-----------|--------|----------|
| VDDA | supply | 3.0 V to 3.6 V | analog supply |
| VDDD | supply | 1.2 V | sequencer supply |
| VSS | ground | | common ground and substrate |
| EN | input | 1.2 V | high runs, low powers down. Raise it only once VDDA and VDDD are within their ranges. The code found then holds until EN falls. |
| VALID | output | 1.2 V | high once the amplitude is settled |
| IOUT | output | 1.65 V | coil current |

## 2. Results

The shape calibration runs at every wake-up. The wake bench runs it in the
circuit (detector, timer, level shifters and the sequencer RTL through
d_cosim), and the running rows (THD, frequency, amplitude, supply power and
running V_CE) are taken over the whole periods between the rise of VALID and
the fall of EN, after that calibration. The tran bench carries the mismatch
samples. It runs 33 times in CI, which the in-circuit calibration does not
fit, so it finds the held-shape null of e on operating points through a
sequencer stand-in (benches/trim/wake_seq_held.inc), which replaces the
detector and SAR by an ideal decision, and then runs the circuit at that code
from its held operating point (doc/design_failures.rst, notes 34, 35, 38 and
39). The drift bench finds the same null at -40 C or at 85 C and runs the
circuit at the other end of the range with that code, as in a part that
wakes up cold and then warms up, or the reverse.

The table below is the specification table (spec/table.md) of the run that
`.ci/run` made on a clean clone of revision 923cfd0, on the schematic, with
every block as transistors, junction areas and estimated wire loads. No
block is drawn yet, so no figure comes from an extracted layout.

| row | limit | worst | unit | at | range | status |
|-----|-------|-------|------|----|-------|--------|
| THD after the circuit's own calibration, tt, slow and fast | at most 1 | 0.553 | % | tt | 0.193 to 0.553 | met at the three corners, fails at 85 C and 3.0 V with slow and with fast transistors |
| THD with the code of the other end of -40 C to 85 C, tt and fast | at most 1 | 0.704 | % | fast, 85 C to -40 C | 0.408 to 0.704 | met |
| THD with the code of the other end of -40 C to 85 C, slow | at most 1 | 2.18 | % | slow, -40 C to 85 C | 0.407 to 2.18 | missed; at slow the code holds only near the temperature of the wake-up |
| THD under mismatch, 30 samples | at most 1 | 0.638 | % | tt | 0.175 to 0.638 over 25 samples, median 0.287, at the code of an ideal decision; with the circuit's own calibration the row fails in a whole-circuit mismatch sample, because the detector's decision error grows under mismatch | missed (design failure 53); 5 tran samples gave no value |
| THD stretch, typical | at most 0.3 | 0.553 | % | tt | | fails after the circuit's own calibration (stretch) |
| SNR, 1 kHz to 100 kHz, .noise estimate | at least 66 | 57.8 | dB | slow | 57.8 to 62.5 | missed |
| frequency | 75 to 125 | 81.8 | kHz | slow | 81.8 to 116.5 | met |
| amplitude, typical | 90 to 110 | 102.7 | uA | tt | | met |
| amplitude, every corner | 65 to 140 | 90.5 | uA | slow | 90.5 to 114.1 | met |
| wake-up to within 1 % | at most 50 | 27.9 | us | slow | 16.5 to 27.9 | met |
| enable to VALID | at most 60 | 30.9 | us | slow | 18.6 to 30.9 | met |
| VALID after settling | at least 0 | 2.11 | us | fast | 2.11 to 2.94 | met; each whole period's amplitude referred to the start of that period, VALID rises at the first trough of the settled amplitude |
| power-down current, both supplies | at most 200 | 29.5 | nA | fast | | met |
| supply power | at most 2.2 | 2.1938 | mW | tt | | met |
| npn13G2 V_CE, running | at most 1.3 | 0.86 | V | slow | 0.76 to 0.86 | met |
| npn13G2 V_CE, power-down and wake-up | at most 1.3 | 1.22 | V | slow | 1.12 to 1.22 | met |
| phase margin, every loop | at least 60 | 63.9 | deg | fast | 63.9 to 96.0 | met |
| phase margin, squarer and expamp loops at the cosine crest (u = 0.01) | at least 60 | 84.7 | deg | fast | 84.7 to 89.1 | met |
| start-up of the bias | at most 10 | 3.31 | us | fast | 3.21 to 3.31 | met |
| model agreement, model THD, logic bench, reset test, flow | | | | | | not built yet |

The code found at the rise of EN holds while EN stays high. Within -40 C to
85 C that code keeps the THD within 1 % at tt and fast (drift rows). At slow
it does not, because at 85 C and 3.0 V the THD misses 1 % with the code of
-40 C (2.18 %) as well as with its own. After its own calibration at 85 C
and 3.0 V the whole circuit gives 2.15 % with slow and 1.72 % with fast
transistors (wake bench, `signoff sim` on the circuits and benches of
f3d7b5f, schematic). Near V_L the V-to-I converter then runs out of gate
drive and the triangle current clips at its peak (open item
corner_crossings).

The calibration figures of the same run are listed below. The detector
bench runs at tt in CI. Its slow and fast figures come from
`make detector-corners` on revision 999da5b, whose detector and its bench
are those of 923cfd0.

| figure | tt | slow | fast |
|--------|----|------|------|
| code left by the in-circuit calibration (wake) | 56 | 58 | 57 |
| held-shape null code (tran) | 58 | 59 | 57 |
| held-shape null at -40 C and at 85 C (drift) | 59.46, 58.30 | 59.77, 58.53 | 59.71, 57.40 |
| in-phase second harmonic (tran) | -0.060 % | -0.188 % | +0.068 % |
| coil DC in percent of the amplitude (tran) | +3.4 % | +6.9 % | +1.1 % |
| E_p fitted to the held shape (noise) | 1.216 | 1.217 | 1.224 |
| E_p fitted to the running shape (shaper) | 1.143 | 1.1365 | 1.152 |
| shape detector decision error (shapedet) | -2 LSB | -2 LSB | -2 LSB |

Under mismatch (30 seeded samples at tt, tran bench of the same run), each
sample runs at the code of the stand-in's ideal decision, so these figures
leave out the detector's decision error, which makes the row fail (design
failure 53). 25 samples gave a THD from 0.175 % to 0.638 %, with a median of
0.287 %; 13 are under 0.3 % and 23 under 0.5 %, and the worst is sample 29.
Sample 1 found no operating point for its transient, samples 13 and 20
stopped at the last point of the null search, and samples 9 and 23 stopped
on a time step too small at 11.3 us and 11.9 us, so they gave no value.
With the expamp capacitor CFF in the netlist the seeded draws differ from
those of earlier revisions (design failure 52). Which samples stop changes
with every numerical setting tried; the stops of earlier revisions lay at
V_H (design failures 41, 47, 49 and 51).

The detector's first decision after CAL rises is wrong at every corner,
which the later decisions are not (design failures 33 and 37).

In the triangle bench under mismatch (30 samples at tt, signoff sim on
revision 999da5b, schematic), the rise against fall time has 0.063 % sigma
(goal 0.1 %), the bottom 0.277 % and the top 0.233 % of I_p (goal 0.1 %
each), and the V_M tap 0.015 %. `make triangle-sensitivity` splits the
threshold part of the bottom and top sigma by device
(doc/triangle_sensitivity.md, generated by scripts/vth_sensitivity.py on
the circuits of that revision): the V-to-I converter's pair and loads give
0.142 % and 0.151 %, the comparators' pairs, loads, followers and tail bias
the rest (design failure 48). Neither was run again on the stacked triangle
reference of f3d7b5f.

That run of `.ci/run` took 2058 s on 8 cores and 241.1 CPU-minutes
(240.0 user, 1.1 system), over both the 30 minutes and the 180 CPU-minutes
of the budget (open item ci_cpu_time). From the times of its run folders,
the 33 tran runs took about 121 minutes, the three wake runs 47, the six
drift runs 37, the noise bench 10, the triangle bench 7, and the shaper and
detector benches 5 and 6. The clean-clone run of a318f3d, whose drift bench
kept the default iteration limits, failed on the drift run at tt and -40 C
(design failure 52) after 2663 s and 308.4 CPU-minutes (307.0 user, 1.4
system); its other rows gave the figures of the table. The runs of f3d7b5f
and 76867c7 took 2169 s and 248.4 CPU-minutes, and 2159 s and 245.4
CPU-minutes. The clean-clone runs of 7fd7101 and 9648cd8, which differ from
923cfd0 only in documents, the reasons of open items and a bench comment,
gave the same table in 2094 s and 246.5 CPU-minutes (245.5 user, 1.1
system), and in 2555 s and 304.9 CPU-minutes (303.9 user, 1.1 system).

## 3. Commands

The main job builds the netlists and runs the typical whole-circuit transient,
which prints THD, frequency and amplitude:

    make sim

The tests build everything, run `signoff run` on every configuration in
signoff/ and the pytest tests of the measurement scripts:

    make check

`.ci/run` calls `make check`. Both commands install the Python packages of
requirements.txt and fail at once when a tool is missing.

## 4. Tools

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk),
ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog,
xschem, Yosys with read_slang, Python 3 with NumPy and pytest, and `signoff`,
the sign-off command of this machine. The last line that `signoff run` prints
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed
item is on the list of open items, signoff/pending, which CI prints.

## 5. Layout of the repository

| folder | contents |
|--------|----------|
| schematics/ | leaf cells, xschem |
| circuits/ | top level and the sequencer wrapper for d_cosim, SPICE |
| rtl/ | wake_seq, SystemVerilog |
| benches/ | ngspice decks, one per bench, and the stability fragments |
| measure/ | post scripts of the benches (THD, wake-up, DC-swept shaper THD) |
| scripts/ | netlist helpers run by make (gate netlist, V_CE probes), threshold budget of the triangle |
| signoff/ | configuration, locked limits, open items |
| tests/ | pytest tests, planted faults |
| doc/ | design review, design failures, threshold budget of the triangle (generated) |
