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
| expamp | npn13G2 exponential amplifier, reference element at I_E with an NMOS follower driving R_A, cascoded output element |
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

The present revision adds the shape calibration and has not been through a
whole `signoff run` yet. The figures of the present design come from single
bench runs of `signoff sim` on the schematic, listed below. The wake bench
runs the calibration in the circuit (detector, timer, sequencer through
d_cosim). The tran bench runs 33 times in CI, which the in-circuit calibration
does not fit, so it reads the held-shape null of e on operating points and
runs the circuit at that code (doc/design_failures.rst, notes 34 and 35).

| bench | figure | tt | slow | fast |
|-------|--------|----|------|------|
| tran | THD over two whole periods | 0.141 % | 0.365 % | 0.253 % |
| tran | held-shape null code | 58 | 66 | 52 |
| tran | in-phase second harmonic | -0.002 % | -0.166 % | +0.170 % |
| tran | amplitude | 103.8 uA | 83.4 uA | 125.0 uA |
| tran | frequency | 97.6 kHz | 84.3 kHz | 115.0 kHz |
| tran | power | 2.18 mW | | |
| tran | coil DC in percent of the amplitude | -1.0 % | +15.7 % | -10.6 % |
| wake (86 us window) | code left by the calibration | 56 | 62 | 53 |
| wake (86 us window) | wake-up to 1 %, enable to VALID | 21.2 us, 23.7 us | 27.9 us, 30.7 us | 16.5 us, 18.6 us |
| wake (86 us window) | npn13G2 V_CE through the transitions | 1.13 V | 1.22 V | 1.14 V |
| pd | power-down current, both supplies | | | 34.9 nA |
| stab | phase margin, 9 loops | 70.1 deg or more | | |
| startup | settling of every bias output to 1 % | 3.2 us | | |

Each command was `signoff sim signoff/ducova.toml BENCH --corner C --samples
0`. A tran run took about 3.5 CPU-minutes and a wake run about 15
CPU-minutes on one thread. The wake deck has since been cut to a 74 us
window and has not been rerun. The noise bench finds no operating point and
the shapedet bench stops with a time step too small, so SNR, the held-shape
E_p and the detector error have no figure on this revision.

The table below is the specification table (spec/table.md) of `signoff run
signoff/ducova.toml` of the last revision that went through CI (the first cut
without calibration), on the schematic, with every block as transistors,
junction areas and estimated wire loads. No block is drawn yet, so no figure
comes from an extracted layout.

| row | limit | worst | unit | at | range over corners | status |
|-----|-------|-------|------|----|--------------------|--------|
| THD, every corner | at most 1 | 1.92 | % | fast | 0.47 to 1.92 | missed at slow and fast |
| THD under mismatch, 30 samples | at most 1 | 15.2 | % | tt | 0.44 to 15.2, median 3.82 | missed |
| THD stretch, typical | at most 0.3 | 0.47 | % | tt | | missed (stretch) |
| SNR, 1 kHz to 100 kHz, .noise estimate | at least 66 | 55.0 | dB | tt | 55.0 to 61.6 (tt, fast) | missed, no operating point at slow |
| frequency | 75 to 125 | 78.3 | kHz | slow | 78.3 to 115.0 | met |
| amplitude, typical | 90 to 110 | 95.9 | uA | tt | | met |
| amplitude, every corner | 65 to 140 | 65.05 | uA | slow | 65.05 to 130.1 | met |
| wake-up to within 1 % | at most 50 | 15.6 | us | slow | 9.9 to 15.6 | met |
| enable to VALID | at most 60 | 38.0 | us | slow | 25.0 to 38.0 | met |
| VALID after settling | at least 0 | 15.1 | us | fast | 15.1 to 22.4 | met |
| power-down current, both supplies | at most 200 | 75.4 | nA | fast | | met |
| supply power | at most 2.2 | 2.17 | mW | tt | | met |
| npn13G2 V_CE, running | at most 1.3 | 0.86 | V | slow | 0.76 to 0.86 | met |
| npn13G2 V_CE, power-down and wake-up | at most 1.3 | 1.27 | V | fast | 1.17 to 1.27 | met |
| phase margin, 8 loops | at least 60 | 65.9 | deg | fast | 65.9 to 109.7 | met |
| start-up of the bias | at most 10 | 1.29 | us | fast | 1.03 to 1.29 | met |
| model agreement, model THD, logic bench, reset test, flow | | | | | | not built yet |

Those figures come from the run that `.ci/run` made on a clean clone of that
revision, where one whole-circuit transient (tran bench, 110 us) took 2 min
34 s at the typical corner on one thread and the whole of CI took 1449 s on 8
cores. The whole of CI has not been run on the present revision, so its CPU
and wall time are not recorded.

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
