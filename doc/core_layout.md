# Drawn core

The core is the multiplier and its output mirrors (subcircuit `core` in spice/core.spice, blocks
`mult` and `omirror`), drawn by layout/core.py in KLayout from the kit's sg13_lv_nmos,
sg13_lv_pmos and rppd PCells, one gate finger to a transistor instance. `make layout` writes
build/gds/core.gds and the picture doc/core_layout.png. The cell measures 107.9 um by 103.5 um
(11165 um2), with the boosts' power-down switches XSAN and XSAP in the row of XAN and XAP.

![core layout](core_layout.png)

## 1. Floor plan

Device rows stand in two stacks on either side of a routing channel: the multiplier's translinear
devices and their bias on the left, the tails, resistors, mirrors and cascodes on the right, with
the PMOS rows at the top of each stack. In a row, fingers that share a net share their diffusion.
Sources and drains drop on Metal1 to Metal2 tracks below the row, and gates rise through a
contacted poly head to Metal2 tracks above it. A net with a single track in the whole cell (only
DRD, the replica's inner node) is joined on that track and stays in its row. Every other track runs
out into the channel, where each net has one vertical Metal3 column for each stack. A net that both
stacks use is joined across the channel on Metal4, at the height where its two columns come
closest.

Every row lies in its own tap ring. NMOS rows and the resistor row have a P+ ring to VSS, and PMOS
rows an N+ ring to VDD inside an NWell that covers the row. Each ring joins its supply column
through a Metal2 stub at its lower corner on the channel side. The ports are labelled on Metal3, on
their columns.

The rows are listed below from the bottom of each stack.

| Stack | Row | Devices | Arrangement |
|---|---|---|---|
| left | 1 | XA1, XA2, XB1, XB2 | quad in one row of 48 fingers, see section 2 |
| left | 2 | XML | two-finger units |
| left | 3 to 5 | XD1 with XC1, XD2 with XC2 | eight-finger stack units, see section 2 |
| left | 6 | XDR with XCR; XK2; XK2R; XLR | replica units beside the splitter, then one island each |
| left | 7 | XPD, XQP; XTP, XFP; XPV; XPV2 | one island for the PD mirror; XTP, XFP, XFP, XTP in one common-centroid island |
| right | 1 | XTA, XTB | two-finger units, the second half in reverse order |
| right | 2 | XLN, XLP, XKM | rppd, one above the other, see section 3 |
| right | 3 | XON, XMN, XFN | XMN and XFN interleaved between two XON islands |
| right | 4 | XOP, XMP, XTN | as row 3 |
| right | 5 | XKN; XMNC; XTNC; XMPC; XKP; XKC | one island each |
| right | 6, 7 | XJN, XJP; XPK | interleaved two-finger units, see section 2 |
| right | 8 | XCN; XCP; XAN, XAP | one island each for the common gates, one for both amplifiers |

## 2. Matching

The ten devices of the translinear loop and its replica (XD1, XC1, XD2, XC2, XDR, XCR and the four
pair devices) share one finger, 6 um by 0.3 um, and one row height. The pair quad is one row of 48
fingers. Its first half repeats XA1 XB2 XB1 XA2 six times and its second half the reverse, so the
centroid of every pair device lies at the centre of the row. XA1 and XB2 share their I3N drains,
and XB1 and XA2 their I3P drains.

Each splitter unit holds one stack: an XD finger at each end on the shared L strip and six XC
fingers between them, in the order XD XC XC XC XC XC XC XD. A unit is symmetric, so its centroid
is its centre. The nine units of each stack fill three rows of six, ordered 1 2 2 1 1 2, then
2 1 1 2 2 1, then 1 2 2 1 1 2 (1 for XD1 with XC1, 2 for XD2 with XC2). Each stack has three units
in every row, so the centroids coincide along the height. Along the row they lie 0.60 um apart,
because three of six places in a row can't balance exactly. The replica XDR with XCR takes four
and a half units of the same kind in the row above the splitter.

The PD mirror is one island, XPD XQP XQP XQP XQP XPD XPD XQP XQP, with centroids 0.44 um apart.
The tails alternate XTA and XTB in two-finger units, and the second half of the row reverses the
order, so their centroids coincide. In the mirror rows, XMN and XFN (and XMP and XTN) sit in one
island in the order XMN XFN XFN XMN, between two islands of XON (XOP) that share the row's centre.
The folded sources XJN and XJP (ten fingers each; the eleventh unit of each moved to the servo)
take two rows of two-finger units, ordered N P P N N P in the lower row and P N N P in one island
in the upper one. Their centroids lie 0.55 um apart along the width; the servo trims what that
leaves.

Dummy fingers close the islands of the quad, XML, the splitter, the replica, the tails, the mirror
rows, the cascodes XKN and XKP, the folded sources, the gain-boost pair and the PD mirror. A
dummy's gate and both strips are tied to the net of the island's end strip, so it carries no
current, and LVS drops it as a shorted device.

## 3. Resistors

XLN, XLP and XKM are the kit's rppd PCell, 0.5 um wide and folded three times, with their stripes
along the row and both contacts on the channel side. They lie in a P+ ring to VSS, which ties their
body to VSS as the netlist does. The schematics give the straight lengths (118 um, 118 um and
84 um). Magic reads the centre line of the folded resistor, while the kit's model counts a bend
shorter, so each stripe is drawn long enough that the two straddle the schematic's length. The
table gives the lengths that result.

| Device | Schematic l (um) | Stripe l (um) | Centre line, as LVS reads it (um) | Model length (um) |
|---|---|---|---|---|
| XLN, XLP | 118 | 28.785 | 118.68 | 117.32 |
| XKM | 84 | 20.285 | 84.68 | 83.32 |

Magic gives each resistor body a node of its own, which carries 9.6 to 11.9 fF to the substrate
and is tied off through 1e15 ohm in the extracted netlist. That capacitance is therefore missing
from GCN, GCP and KM in the extracted simulations.

## 4. Verification

The figures below come from `signoff run signoff/core.toml` in CI's run on a fresh clone of
commit 658eb82 (2026-12-26), which judged the GDS that `make layout` wrote, and from `make rules`;
it ended SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks (main and maximal) | no violation; density and antenna rules not run |
| LVS, Magic extraction against build/netlist/core_lvs.spice | every device (60 after netgen's merging) and the 14 ports match (I3P and I3N are the servo's trim nodes, PWRDN opens the boosts' switches) |
| Extraction, capacitance only | 1185 fF of wiring |
| Planted fault tests/faults/core_layout_via.patch | caught by LVS |
| tools/rules.py, LU.b and the wide-line spacing rules | every count 0 |
| Rows core_x63 and core_x0 | met, section 6 |

The schematic that LVS reads is written by make from spice/core.spice and the two block netlists,
without the cparasitic wire loads. Those loads stand for the wiring that the extraction now gives,
and an ideal element can't be drawn.

## 5. Wiring loads

The table compares the wiring capacitance of the signal nets, as extracted, with the wire loads
that the schematics estimate. Each extracted value is the net's total in the core's extracted
netlist (build/signoff/core/netlists/core.spice, from the run of section 4), coupling to other
nets included. D1D, D2D and T2 have no estimate.

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| IS1 | 20 | 203 |
| V2 | 20 | 194 |
| L | 10 | 110 |
| D1D | | 111 |
| D2D | | 109 |
| T2 | | 99 |
| PD | 10 | 30 |
| I2P | 10 | 67 |
| I2N | 10 | 54 |
| I3N | 15 | 87 |
| I3P | 15 | 93 |
| GN | 15 | 48 |
| GP | 15 | 50 |
| TP | 10 | 40 |
| VK | 10 | 44 |
| OUTP | 30 | 37 |
| OUTN | 30 | 35 |

The multiplier's nodes carry five to ten times their estimates. IS1 and V2 reach the gates of the
stack and pair fingers, and IS1 is also the drain of XC1. Of the 203 fF on IS1, 67 fF couples to
D1D, the source of XC1 whose gate is IS1, 42 fF to VSS and 38 fF to V2, whose gate tracks run
beside those of IS1. The rows judge the extracted core, so the low estimates only flatter runs
made with --schematic (18.5 against 16.5 MHz of bandwidth at ss_hot before the changes of
doc/failures.md 34 and 36).

## 6. Core alone

benches/core.sp feeds IS1 from six PMOS units at VBP with the test current beside it, and I2P and
I2N from long PMOS mirrors that stand in for the DAC. One PMOS unit at VBP into each fold node
stands in for the servo's slice when it is balanced. S is held at 0.3 V and the outputs drive their
1 kohm loads. x is read at S, where the feedback copy delivers I3N - I3P, with the sign and scale of
benches/mult.sp. The rows ask for 0.63 within 3% at code 63 and -0.63 within 3% at code 0.

The table gives x of the extracted core at each corner, from the run of section 4.

| Corner | x at code 0 | x at code 63 |
|---|---|---|
| tt | -0.6296 | 0.6297 |
| ss_hot | -0.6149 | 0.6142 |
| ss_cold | -0.6283 | 0.6270 |
| ff_cold | -0.6448 | 0.6453 |
| ff_hot | -0.6156 | 0.6160 |

Both rows are met, 0.0031 inside the limit at ss_hot and 0.0036 at ff_cold. They were short at
ss_hot and ff_hot (0.608) while the class-A currents ran at IB: the diode cascodes XMNC and XMPC
ran in triode and the copies into S lost 1.4 to 2.6 %. At 1.5 IB the diodes' VGS is higher, and
XKM, 84 um, sets VK, and with it the copies' drains, so that x is centred over the corners
(doc/failures.md 27 and 36). XMNC and XMPC still run under vdss at ff_hot, inside their diodes.

The figures of the earlier drawing, and the probes that found the triode cascodes, are in
doc/failures.md 27.

## 7. In the channel

signoff/kitegain.toml lists the core with its layout, so every channel bench runs the Magic
extraction of the core (capacitance only) in place of mult and omirror. Its schematic,
build/netlist/core.spice, still holds the blocks' wire loads and is read only with --schematic.
The table gives the channel at every corner on the extracted core, with the offset servo in place,
from the final run (`.ci/run` on a fresh clone at commit 658eb82). Every binding row is met, and
the bandwidth at ss_hot leaves 0.17 MHz to its limit after the mirror units grew (doc/failures.md
40) and the servo took a fold-source unit a side (doc/failures.md 45). The 40 MHz stretch row of
the bandwidth is missed. Before the wiring was extracted, it took 12 % off the bandwidth at tt
against the schematic with its wire loads and moved the other figures by 0.5 dB or less; that
comparison was not run again.

| Corner | Range (dB) | dB-line deviation (dB) | Smallest step (dB) | Bandwidth (MHz) | THD (dBc) |
|---|---|---|---|---|---|
| tt | 26.26 | 0.858 | 0.353 | 18.36 | -48.9 |
| ss_hot | 25.61 | 0.958 | 0.347 | 15.17 | -47.3 |
| ss_cold | 25.45 | 0.991 | 0.345 | 17.48 | -45.6 |
| ff_cold | 27.16 | 1.119 | 0.361 | 19.07 | -45.2 |
| ff_hot | 26.08 | 0.897 | 0.352 | 15.92 | -46.9 |
| limit | >= 24 | <= 1.5 | >= 0 | >= 15 | <= -34 |

## 8. Changing a device

The device tables at the top of layout/core.py hold each transistor's nets, total width, length
and finger count, and each resistor's nets, width and length, as in the block's schematic. The
rows name every finger and resistor. After a change the script stops, without writing a GDS, when
the fingers drawn for a device differ from its count, when a resistor is not drawn exactly once,
or when a finger does not lie between its own drain and source.
