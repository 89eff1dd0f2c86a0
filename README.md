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

## 2. Results at the typical corner

The table lists the figures of the first cut at tt (1.2 V, 27 C). Every analog figure comes from
the schematic netlists (no layout is drawn yet) and the sequencer's from its RTL in Icarus, each
from the run named beside it; `make` reproduces the
table in build/results/table.md. The figures at the other corners, and the rows not yet met, are
in signoff/pending.

| Figure | Value at tt | Unit | Limit | Run | Source |
|---|---|---|---|---|---|
| Gain range | 28.94 | dB | >= 24 | `signoff sim signoff/kitegain.toml gain --corner tt` | schematic |
| dB-line deviation (least squares) | 1.413 | dB | <= 1.5 | `signoff sim signoff/kitegain.toml gain --corner tt` | schematic |
| Smallest gain step | 0.3796 | dB | >= 0 | `signoff sim signoff/kitegain.toml gain --corner tt` | schematic |
| -3 dB bandwidth, code 63 | 38.81 | MHz | >= 15 (40 stretch) | `signoff sim signoff/kitegain.toml ac --corner tt` | schematic |
| THD, 10 uA at 5 MHz, code 63 | -25.8 | dBc | <= -34 | `signoff sim signoff/kitegain.toml thd --corner tt` | schematic |
| Input noise, 1 to 10 MHz, code 63 | 28.76 | pA/rtHz | <= 20 | `signoff sim signoff/kitegain.toml noise --corner tt` | schematic |
| Loop-gain peak, all codes | 0.7251 |  | <= 0.8 | `signoff sim signoff/kitegain.toml loop --corner tt` | schematic |
| Loop gain at DC, code 0 | -0.7233 |  | about -0.63 | `signoff sim signoff/kitegain.toml loop --corner tt` | schematic |
| Loop gain at DC, code 63 | 0.6538 |  | about +0.63 | `signoff sim signoff/kitegain.toml loop --corner tt` | schematic |
| Supply current | 0.9859 | mA | <= 1 | `signoff sim signoff/kitegain.toml idd --corner tt` | schematic |
| Output offset, code 63 | 7.743 | uA | <= 1 (stretch) | `signoff sim signoff/kitegain.toml offset --corner tt` | schematic |
| DC current into S | 0.07269 | uA | <= 1 (own row) | `signoff sim signoff/kitegain.toml offset --corner tt` | schematic |
| rgc phase margin | 87.02 | deg | >= 45 | `signoff sim signoff/kitegain.toml rgc_loop --corner tt` | schematic |
| Start-up time | 0.07153 | us | <= 10 | `signoff sim signoff/kitegain.toml startup --corner tt` | schematic |
| Ramp range, sequencer in the loop | 29.3 | dB | >= 24 | `signoff sim signoff/kitegain.toml ramp --corner tt` | schematic |
| Ramp smallest step, sequencer in the loop | 0.3798 | dB | >= 0 (own row) | `signoff sim signoff/kitegain.toml ramp --corner tt` | schematic |
| Multiplier law error | 5.981 | % | <= 3 (own row) | `signoff sim signoff/kitegain.toml mult --corner tt` | schematic |
| DAC smallest step | 0.9996 | LSB | >= 0 (own row) | `signoff sim signoff/kitegain.toml dac --corner tt` | schematic |
| Sequencer START cases, failed checks | 0 |  | 0 (own row) | `signoff sim signoff/kitegain.toml seq_rtl --corner tt` | RTL |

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
| sweeps/ | runs outside sign-off: overload recovery, noise split |
| doc/noise.md | noise split by device and block at tt |

Netlists are made by `make`; the kit's MOS models compute junction areas and perimeters from w
and ng when none are given (sg13g2_moslv_mod.lib, subcircuit sg13_lv_nmos), so the schematics
give w, l and ng only. Wire loads are the kit's cparasitic on the main nodes. The channel's
configuration runs the core as its extraction, without the wire loads of mult and omirror, and
reads build/netlist/core.spice, loads included, only with --schematic.
