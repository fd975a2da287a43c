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
| expamp | npn13G2 exponential amplifier, reference and output elements of 16 units, reference element at I_E with an NMOS follower driving R_A, cascoded output element |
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
d_cosim). The tran bench runs 33 times in CI, which the in-circuit
calibration does not fit, so it finds the held-shape null of e on operating
points through a sequencer stand-in (benches/trim/wake_seq_held.inc), which
replaces the detector and SAR by an ideal decision, and then runs the circuit
at that code from its held operating point (doc/design_failures.rst, notes 34,
35, 38 and 39).

The table below is the specification table (spec/table.md) of the run that
`.ci/run` made on a clean clone of revision 211a4c6, on the schematic, with
every block as transistors, junction areas and estimated wire loads. No
block is drawn yet, so no figure comes from an extracted layout.

| row | limit | worst | unit | at | range | status |
|-----|-------|-------|------|----|-------|--------|
| THD, every corner | at most 1 | 0.333 | % | slow | 0.163 to 0.333 | met |
| THD under mismatch, 30 samples | at most 1 | 0.596 | % | tt | 0.187 to 0.596 over 28 samples, median 0.299 | not measured, 2 samples gave no value |
| THD stretch, typical | at most 0.3 | 0.163 | % | tt | | met (stretch) |
| SNR, 1 kHz to 100 kHz, .noise estimate | at least 66 | 57.4 | dB | slow | 57.4 to 63.1 | missed |
| frequency | 75 to 125 | 84.0 | kHz | slow | 84.0 to 114.7 | met |
| amplitude, typical | 90 to 110 | 100.7 | uA | tt | | met |
| amplitude, every corner | 65 to 140 | 81.8 | uA | slow | 81.8 to 120.4 | met |
| wake-up to within 1 % | at most 50 | 27.9 | us | slow | 16.6 to 27.9 | met |
| enable to VALID | at most 60 | 30.7 | us | slow | 18.7 to 30.7 | met |
| VALID after settling | at least 0 | 2.11 | us | fast | 2.11 to 2.86 | met |
| power-down current, both supplies | at most 200 | 29.5 | nA | fast | | met |
| supply power | at most 2.2 | 2.1985 | mW | tt | | met |
| npn13G2 V_CE, running | at most 1.3 | 0.90 | V | fast | 0.86 to 0.90 | met |
| npn13G2 V_CE, power-down and wake-up | at most 1.3 | 1.22 | V | slow | 1.13 to 1.22 | met |
| phase margin, every loop | at least 60 | 63.9 | deg | fast | 63.9 to 93.9 | met |
| start-up of the bias | at most 10 | 3.31 | us | fast | 3.21 to 3.31 | met |
| model agreement, model THD, logic bench, reset test, flow | | | | | | not built yet |

The calibration figures of the same run are listed below. The detector
bench runs at tt in CI; its slow and fast figures come from
`make detector-corners` on revision 999da5b, whose circuits are those of
211a4c6.

| figure | tt | slow | fast |
|--------|----|------|------|
| code left by the in-circuit calibration (wake) | 56 | 62 | 53 |
| held-shape null code (tran) | 58 | 65 | 53 |
| in-phase second harmonic (tran) | -0.028 % | -0.126 % | +0.124 % |
| coil DC in percent of the amplitude (tran) | +3.6 % | +18.7 % | -5.1 % |
| E_p fitted to the held shape (noise) | 1.215 | 1.155 | 1.263 |
| E_p fitted to the running shape (shaper) | 1.142 | 1.1365 | 1.151 |
| shape detector decision error (shapedet) | -2 LSB | -2 LSB | -2 LSB |

Under mismatch (30 seeded samples at tt, tran bench of the same run), 28
samples gave a THD from 0.187 % to 0.596 %, with a median of 0.299 %; 14 are
under 0.3 % and 27 under 0.5 %, and the worst is sample 1. Samples 10 and 11
stopped in the null search on a time step too small in the PTAT core, at the
first and the last of its six points, so they gave no value and the row is
not measured (design failures 41 and 47). The same samples stopped in the CI
of 999da5b, which gave the same table. All but one of the stops whose point
is known lie at V_H, where the squarer's input branch carries a few nA or
none, but which samples stop does not follow that current, and every setting
that let one of them through stopped others (design failure 49).

The detector's first decision after CAL rises is wrong at every corner,
which the later decisions are not (design failures 33 and 37).

In the triangle bench under mismatch (30 samples at tt, signoff sim on
revision 999da5b, schematic), the rise against fall time has 0.063 % sigma
(goal 0.1 %), the bottom 0.277 % and the top 0.233 % of I_p (goal 0.1 %
each), and the V_M tap 0.015 %. `make triangle-sensitivity` splits the
threshold part of the bottom and top sigma by device
(doc/triangle_sensitivity.md, generated by scripts/vth_sensitivity.py on
the same circuits): the V-to-I converter's pair and loads give 0.142 % and
0.151 %, the comparators' pairs, loads, followers and tail bias the rest
(design failure 48).

That run of `.ci/run` took 1717 s on 8 cores and 179.8 CPU-minutes (178.9
user, 0.9 system), within the 30 minutes and 180 CPU-minutes of the budget
but only just. The run on a clean clone of 999da5b took 1684 s and 176.9
CPU-minutes, and the run of 7885158, whose null search raised the DC
iteration limits, took 1929 s and 213.5 CPU-minutes with four samples
without a value (design failure 47). The run on a clean clone of f902d74,
which differs from 211a4c6 only in a script's docstring and the design
failures, gave the same values and took 1461 s and 156.8 CPU-minutes (156.0
user, 0.8 system). The run on a clean clone of 6689c9f, whose circuits and
benches are those of 211a4c6, gave the same table and took 1212 s and 129.8
CPU-minutes (129.1 user, 0.7 system), and the run of 4d890be, which changed
only documents and the reasons of open items, gave the same values in 1491 s
and 155.3 CPU-minutes (154.4 user, 0.8 system). The run of 8804360, which
again changed only documents, gave the same values in 1756 s and 182.7 CPU-
minutes (181.8 user, 1.0 system), over the 180 CPU-minutes of the budget, so
the same work has cost from 130 to 183 CPU-minutes from run to run and the
CPU budget is not kept (open item ci_cpu_time). One tran bench at the slow
corner, run alone afterwards (`signoff sim signoff/ducova.toml tran --corner
slow --samples 0`), took 155 CPU-seconds (154.4 user, 0.6 system) in 154 s.
The 33 tran runs, the three wake runs (about 14 minutes each) and the
detector bench take most of the budget.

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
