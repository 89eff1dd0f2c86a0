# Kitegain

Kitegain is a dB-linear current-mode variable-gain amplifier on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, 0 to 85 C). It is the time-gain compensation stage of one receive channel of a
wearable ultrasound patch: a signal current from the transducer's transconductance stage comes in
at IIN, and a differential current, amplified by a gain that a 6-bit code sets, leaves at OUTP and
OUTN. A SystemVerilog time-gain sequencer ramps the code after each transmit pulse.

The gain follows G = (1 + x)/(1 - x), with x = I2/(2 IB) set linearly by the code. A four-quadrant
current multiplier of gain x sits in a positive-feedback loop around the input summing node S, and
a feed-forward copy of its output is added at the output, so no exponential generator is needed.

## 1. Block diagram

```
 IIN ──► S ◄──────────────── feedback copy x·i_s ◄──────────────┐
 (source returned to VS)                                       │
        rgc: regulated cascode holds S, replica drives VS      │
          │ copies of i_s                                      │
          ▼                                                    │
   mult: stacked splitter + cross-coupled translinear pairs ──► omirror: gain-boosted folded
          ▲  tails I_T0 less the DAC currents      inputs, cascoded 1:1 feedback and 1:2 output
          │                                        copies of I3P - I3N ──► OUTP, OUTN
          │ I2P, I2N
   dac: 63 PMOS units, binary groups ◄── D0..D5 ◄── tgc_seq ◄── CLK, RST_N, START, RATE, HOLD
   bias: IB mirrors, constant-gm cell with start-up ──► VBN, VBP, VBT, VBTP
```

## 2. Results over the corners

The table below gives every row of the sign-off that has a limit, over the five corners of the
specification (tt; ss at 1.08 V, 0 and 85 C; ff at 1.32 V, 0 C and 1.08 V, 85 C) and, for the
rows named mismatch, over eight fixed-seed mismatch samples. It comes from one run of `signoff run
signoff/kitegain.toml`, tabulated by `make corners` (tools/corners.py). In that run the core
(mult and omirror) is its Magic extraction with wiring capacitance, drawn by layout/core.py, and
the other blocks are their schematic netlists; the sign-off labels such a run schematic, which
the Netlist column repeats. The sequencer's row comes from its RTL in Icarus. The core alone is
judged by signoff/core.toml (DRC, LVS, extraction and its own x rows, doc/core_layout.md). Rows
not yet met are listed, with their reasons, in signoff/pending. `make` writes the typical-corner
figures to build/results/table.md.

| Row | Limit | Least | Greatest | Worst | Where | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| gain_range | >= 24 | 25.13 | 26.87 | 25.13 | ss_cold | dB | schematic |
| bandwidth | >= 15 | 15.54 | 19.19 | 15.54 | ss_hot | MHz | schematic |
| db_line | <= 1.5 | 0.8005 | 1.123 | 1.123 | ff_cold | dB | schematic |
| monotonic | >= 0 | 0.3424 | 0.3593 | 0.3424 | ss_cold | dB | schematic |
| monotonic_mismatch | >= 0 | 0.2996 | 0.3621 | 0.2996 | ss_cold sample 8 | dB | schematic |
| thd | <= -34 | -41.79 | -35.01 | -35.01 | ff_cold | dBc | schematic |
| noise | <= 20 | 13.67 | 14.17 | 14.17 | ff_hot | pA/rtHz | schematic |
| loop_gain | <= 0.8 | 0.6123 | 0.6698 | 0.6698 | ff_cold |  | schematic |
| loop_gain_mismatch | <= 0.8 | 0.6124 | 0.6855 | 0.6855 | tt sample 1 |  | schematic |
| supply_current | <= 1 | 0.6645 | 0.6645 | 0.6645 | tt | mA | schematic |
| bandwidth_stretch | >= 40 | 15.54 | 19.19 | 15.54 | ss_hot | MHz | schematic |
| offset_stretch | <= 1 | 1.076 | 15.65 | 15.65 | tt sample 3 | uA | schematic |
| function_tt | >= 24 | 25.85 | 25.85 | 25.85 | tt | dB | schematic |
| function | >= 24 | 24.98 | 26.69 | 24.98 | ss_cold | dB | schematic |
| rgc_stability | >= 45 | 59.2 | 75.56 | 59.2 | ff_cold | deg | schematic |
| startup | <= 10 | 0 | 0.7003 | 0.7003 | ss_cold | us | schematic |
| mult_law | <= 3 | 0.6829 | 1.448 | 1.448 | ff_cold | % | schematic |
| s_dc | <= 1 | 0.0113 | 0.03032 | 0.03032 | ss_hot | uA | schematic |
| s_dc_mismatch | <= 1 | 0.01888 | 0.2014 | 0.2014 | tt sample 6 | uA | schematic |
| dac_monotonic | >= 0 | 0.9993 | 0.9996 | 0.9993 | ff_hot | LSB | schematic |
| bias_live | 3.5 to 7 | 3.794 | 6.592 | 3.794 | ss_cold | uA | schematic |
| startup_held | <= 10 | 0.1336 | 0.172 | 0.172 | tt | us | schematic |
| ramp_monotonic | >= 0 | 0.3419 | 0.3589 | 0.3419 | ss_cold | dB | schematic |
| seq_restart | <= 0 | 0 | 0 | 0 | tt |  | configured |
| vs_swing | <= 2 | 0.5298 | 1.079 | 1.079 | ss_hot | mV | schematic |
| thd_mismatch | <= -34 | -42.78 | -31.56 | -31.56 | tt sample 5 | dBc | schematic |
| rgc_peak | <= 1.15 | 1 | 1 | 1 | tt |  | schematic |

## 3. Use

These commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the sequencer for co-simulation, runs every bench at tt and prints the results table |
| `make test` | unit tests of the measurement code, the sequencer testbench, the schematic check, then `signoff run` on signoff/kitegain.toml and signoff/core.toml, and the own rule checks on the drawn core |
| `make layout` | draws the core into build/gds/core.gds and doc/core_layout.png |
| `make noise-split` | input-referred noise of every device and block at 3 MHz, code 63, tt (not part of `make test`) |

`.ci/run` installs what it needs, runs `make test` and prints signoff/pending.

The project needs these tools, as installed on the design machine: ngspice 45, xschem, Icarus
Verilog, KLayout (and its Python module klayout, for tools/rules.py), Magic, Python 3, GNU make,
patch, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends
in one verdict line, and only
SIGNOFF PASS is signed off. While rows stay open the verdict is SIGNOFF OPEN, and every open item
is listed in signoff/pending.

## 4. Layout of the sources

| Path | Contents |
|---|---|
| xschem/src/*.cir | device lists of the leaf cells, with the reason for each size |
| xschem/*.sch | xschem schematics, typed out from the device lists by tools/spice2sch.py |
| spice/core.spice, spice/kitegain.spice | hand-written hierarchy above the leaf cells |
| layout/core.py | KLayout script that draws the core (mult and omirror) from the kit's PCells |
| rtl/tgc_seq.sv | time-gain sequencer |
| benches/*.sp | ngspice benches, one per figure group |
| tools/measure.py | line fit, THD, band noise and ramp measurements |
| tools/rules.py, doc/rules.md | own checks of LU.b and the wide-line spacing on a GDS, and their datasheet |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the sequencer testbench and the planted faults |
| doc/failures.md, doc/review.md, doc/design_review.rst | design failures, review table, review cases |
| doc/core_layout.md, doc/core_layout.png | the drawn core's datasheet and its picture (written by `make layout`) |
| tools/noise_split.py | input-referred noise by device and block from an ngspice noise plot |
| tools/corners.py | the corner table above, from a sign-off run's values and the rows' limits |
| sweeps/ | runs outside sign-off: overload recovery (`make overload`), noise split, crossings of transistors and passives (`make crossings`) |
| doc/noise.md, doc/overload.md, doc/crossings.md | noise split at tt, overload recovery, crossings |

Netlists are made by `make`; the kit's MOS models compute junction areas and perimeters from w
and ng when none are given (sg13g2_moslv_mod.lib, subcircuit sg13_lv_nmos), so the schematics
give w, l and ng only. Wire loads are the kit's cparasitic on the main nodes. The channel's
configuration runs the core as its extraction, without the wire loads of mult and omirror, and
reads build/netlist/core.spice, loads included, only with --schematic.
