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
| tri_osc | current-starved relaxation core on a 6.32 pF MIM C_T with R_z in series, degenerated charge and discharge sources steered to dump nodes, C_T held at V_H until the release, Miller OTA and PMOS follower V-to-I converter with a standing current, input switched to C_T or to the V_H, V_M and V_L taps |
| wincomp | window comparator on followers of C_T, V_H and V_L, rppd threshold ladder of 6 + 6 wide units in common centroid with the V_M tap, NOR SR latch |
| squarer | four-element npn13G2 translinear loop with a servo on the I_B element, loop and both output elements of 16 units, 8 uA PTAT pedestal at each output |
| expamp | npn13G2 exponential amplifier, reference and output elements of 16 units, reference element at I_E with an NMOS follower driving R_A, cascoded output element |
| vgmirror | translinear variable-gain mirror, gain I_a / I_b, 7-bit PMOS current DAC on I_a steered at its drains |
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
| EN | input | 1.2 V | high runs, low powers down |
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
`.ci/run` made on a clean clone of revision fe70755, on the schematic, with
every block as transistors, junction areas and estimated wire loads. No
block is drawn yet, so no figure comes from an extracted layout.

| row | limit | worst | unit | at | range | status |
|-----|-------|-------|------|----|-------|--------|
| THD, every corner | at most 1 | 0.411 | % | slow | 0.141 to 0.411 | met |
| THD under mismatch, 30 samples | at most 1 | 12.98 | % | tt | 0.146 to 12.98 over 28 samples, 26 under 0.55 | missed, 2 samples gave no value |
| THD stretch, typical | at most 0.3 | 0.141 | % | tt | | met (stretch) |
| SNR, 1 kHz to 100 kHz, .noise estimate | at least 66 | 57.4 | dB | slow | 57.4 to 63.5 | missed |
| frequency | 75 to 125 | 84.2 | kHz | slow | 84.2 to 115.0 | met |
| amplitude, typical | 90 to 110 | 103.8 | uA | tt | | met |
| amplitude, every corner | 65 to 140 | 125.0 | uA | fast | 83.5 to 125.0 | met |
| wake-up to within 1 % | at most 50 | 27.9 | us | slow | 16.5 to 27.9 | met |
| enable to VALID | at most 60 | 30.7 | us | slow | 18.6 to 30.7 | met |
| VALID after settling | at least 0 | 2.11 | us | fast | 2.11 to 2.83 | met |
| power-down current, both supplies | at most 200 | 29.5 | nA | fast | | met |
| supply power | at most 2.2 | 2.18 | mW | tt | | met |
| npn13G2 V_CE, running | at most 1.3 | 0.90 | V | fast | 0.86 to 0.90 | met |
| npn13G2 V_CE, power-down and wake-up | at most 1.3 | 1.22 | V | slow | 1.13 to 1.22 | met |
| phase margin, every loop | at least 60 | 63.9 | deg | fast | 63.9 to 99.9 | met |
| start-up of the bias | at most 10 | 3.31 | us | fast | 3.21 to 3.31 | met |
| model agreement, model THD, logic bench, reset test, flow | | | | | | not built yet |

The calibration figures of the same run are listed below.

| figure | tt | slow | fast |
|--------|----|------|------|
| code left by the in-circuit calibration (wake) | 56 | 62 | 53 |
| held-shape null code (tran) | 58 | 66 | 52 |
| in-phase second harmonic (tran) | 0.000 % | -0.222 % | +0.170 % |
| coil DC in percent of the amplitude (tran) | -1.0 % | +15.7 % | -10.6 % |
| E_p fitted to the held shape (noise) | 1.195 | 1.107 | 1.260 |
| shape detector decision error (shapedet) | -2 LSB | -2 LSB | -2 LSB |

Under mismatch the two worst samples sit at codes 22 and 24, where the output
diode runs out of current at the cosine trough (coil DC of -62 % and -119 %
of the amplitude). The detector's first decision after CAL rises is wrong at
every corner, which the later decisions are not (design failures 33 and 37).

That run of `.ci/run` took 1753 s on 8 cores and 205 CPU-minutes (204 user,
1 system). The run of `.ci/run` on a clean clone of revision f374ec0, which
differs from fe70755 only in the list of open items and the documents, gave
the same table, ended with SIGNOFF OPEN and exit status 0, and took 1602 s
on 8 cores and 185 CPU-minutes (184 user, 1 system), still over the 180
CPU-minute budget. The 33 tran runs take about half of it, and the null
search on operating points about 95 s of each tran run.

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
| scripts/ | netlist helpers run by make (gate netlist, V_CE probes) |
| signoff/ | configuration, locked limits, open items |
| tests/ | pytest tests, planted faults |
| doc/ | design review, design failures |
