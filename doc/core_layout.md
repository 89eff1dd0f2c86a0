# Drawn core

The core is the multiplier and its output mirrors (subcircuit `core` in spice/core.spice, blocks
`mult` and `omirror`), drawn by layout/core.py in KLayout from the kit's sg13_lv_nmos and
sg13_lv_pmos PCells, one gate finger to an instance. `make layout` writes build/gds/core.gds and
the picture doc/core_layout.png. The cell measures 71.7 um by 92.7 um (6649 um2).

![core layout](core_layout.png)

## 1. Floor plan

Device rows stand in two stacks on either side of a routing channel: the multiplier's translinear
devices on the left, the tails, mirrors and cascodes on the right, with the PMOS rows at the top
of each stack. In a row, fingers that share a net share their diffusion. Sources and drains drop
on Metal1 to Metal2 tracks below the row, and gates rise through a contacted poly head to Metal2
tracks above it. The tracks run out into the channel, where each net has one vertical Metal3 column
for each stack. A net that both stacks use is joined across the channel on Metal4, at the height
where its two columns come closest.

Every row lies in its own tap ring. NMOS rows have a P+ ring to VSS, and PMOS rows an N+ ring to
VDD inside an NWell that covers the row. Each ring joins its supply column through a Metal2 stub at
its lower corner on the channel side. The ports are labelled on Metal3, on their columns.

The rows are listed below from the bottom of each stack.

| Stack | Row | Devices | Arrangement |
|---|---|---|---|
| left | 1 to 4 | XA1, XA2, XB1, XB2 | quad, see section 2 |
| left | 5, 6 | XD1, XD2 | two-finger units in a checkerboard |
| left | 7 | XPD, XQP; XTP, XFP | QP PD QP; TP and FP about a shared VDD strip |
| right | 1, 2 | XTA, XTB | units alternate, the second row reversed |
| right | 3 | XML; XLN, XLP | XML alone; XLN and XLP about a shared VSS strip |
| right | 4 | XDR; XLR; XKC; XKM | one island each |
| right | 5 | XMN, XON, XFN; XTN, XOP, XMP | each diode and its copies in one island, the two islands mirrored |
| right | 6 | XKN; XKP | one island each |
| right | 7, 8 | XJN, XJP; XPV; XPK | interleaved two-finger units, see section 2 |
| right | 9 | XCN; XCP; XAN, XAP | one island each for the common gates, one for both amplifiers |

## 2. Matching

The six translinear devices share one finger (6 um by 0.3 um) and one row height. The pair quad
takes four rows of twelve fingers. Rows 1 and 4 repeat XA1 XB2 XB1 XA2 and rows 2 and 3 the
reverse, so that the centroid of every pair device lies at the centre of the quad. XA1 and XB2
share their I3N drains, and XB1 and XA2 their I3P drains. The diodes take two rows of nine
two-finger units in a checkerboard. Their centroids coincide across the rows; along the height they
lie one ninth of a row pitch apart, because nine units do not split evenly between two rows.

The folded sources XJN and XJP (eleven fingers each) take two rows of two-finger units, ordered
N P P N N P in the lower row and P N, a single P N pair, N P in the upper one. Their centroids
lie 0.38 um apart along the width.

Dummy fingers close the islands of the quad, the diodes, the tails, XML, XDR, the two mirror
islands of row 5, the cascodes XKN and XKP, the folded sources, the gain-boost pair and XPD with
XQP. A dummy's gate and both strips are tied to the net of the island's end strip, so it carries
no current, and LVS drops it as a shorted device.

## 3. Verification

The figures below come from `signoff run signoff/core.toml -j 2`, which judged the GDS that
`make layout` wrote.

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks (main and maximal) | no violation; density and antenna rules not run |
| LVS, Magic extraction against build/netlist/core_lvs.spice | 35 devices and 11 ports match |
| Extraction, capacitance only | 604.7 fF of wiring |
| Planted fault tests/faults/core_layout_via.patch | caught by LVS |
| Rows core_x63 and core_x0 | open, section 5 |

The schematic that LVS reads is written by make from spice/core.spice and the two block netlists,
without the cparasitic wire loads. Those loads stand for the wiring that the extraction now gives,
and an ideal element can't be drawn.

## 4. Wiring loads

The table compares the wiring capacitance of the main nodes, as extracted, with the wire loads that
the schematics estimate. Each extracted value is the net's total, coupling to other nets included.

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| IS1 | 20 | 88 |
| V2 | 20 | 104 |
| L | 10 | 63 |
| PD | 10 | 44 |
| I2P | 10 | 72 |
| I2N | 10 | 60 |
| I3N | 15 | 77 |
| I3P | 15 | 83 |
| GN | 15 | 25 |
| GP | 15 | 28 |
| TP | 10 | 28 |
| VK | 10 | 38 |
| OUTP | 30 | 20 |
| OUTN | 30 | 7 |

On the multiplier's nodes the extracted loads are three to seven times the estimates. Spreading
the channel's columns from 0.5 um to 0.7 um took off about 5% of the total, and moving the diode
rows below the quad changed it by under 1%, so most of the load is likely in the rows' own
tracks, strips and gate stubs. The channel's configuration still simulates the schematic estimates
(signoff/pending, core_in_channel).

## 5. Core alone

benches/core.sp feeds IS1 from six PMOS units at VBP with the test current beside it, and I2P and
I2N from long PMOS mirrors that stand in for the DAC. S is held at 0.3 V and the outputs drive their
1 kohm loads. x is read at S, where the feedback copy delivers I3N - I3P, with the sign and scale of
benches/mult.sp. The rows ask for 0.63 within 3% at code 63 and -0.63 within 3% at code 0.

The table gives x of the extracted core at each corner, from the run of section 3.

| Corner | x at code 0 | x at code 63 |
|---|---|---|
| tt | -0.588 | 0.591 |
| ss_hot | -0.574 | 0.573 |
| ss_cold | -0.550 | 0.547 |
| ff_cold | -0.570 | 0.579 |
| ff_hot | -0.554 | 0.559 |

Both rows are open. A copy of the bench with probes between the blocks, run once on the
schematic and not kept, shows where x is lost. At tt the pairs hand over 0.623 and the feedback
copy brings 0.944 of it to S. At ss_cold the figures are 0.603 and 0.913. Holding S at 0.42 V in
place of 0.3 V moved x at code 0 only from -0.588 to -0.596, so the drain voltage of the copy
device is not the main loss.
At 100 kHz the schematic and the extracted core give the same x to five digits.

## 6. Changing a device

The device table at the top of layout/core.py holds each device's nets, total width, length and
finger count, as in the block's .cir file. The rows name every finger. After a change the script
stops, without writing a GDS, when the fingers drawn for a device differ from its count or when a
finger does not lie between its own drain and source.
