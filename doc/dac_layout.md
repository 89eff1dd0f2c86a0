# Drawn DAC

The DAC (subcircuit `dac` in xschem/dac.sch, with its unit array `dac_array`) is drawn by
layout/dac.py in KLayout from the kit's sg13_lv_nmos, sg13_lv_pmos, rppd, cmim and via_stack
PCells, one gate finger to a transistor instance. `make layout` writes build/gds/dac.gds and the
picture doc/dac_layout.png. The cell measures 590.3 um by 106.3 um (62735 um2).

![dac layout](dac_layout.png)

## 1. Floor plan

The script follows layout/core.py. Device rows stand in two stacks on either side of a routing
channel, each row in its own tap ring, and sources, drains and gates drop to Metal2 tracks below
and above the row. Ports and nets that both stacks use run out to one Metal3 column per net in the
channel, and Metal4 joins the two columns of a net across it. Two things are added. A net that
stays in one stack is joined by a vertical Metal3 strap inside the stack, so the drivers' and the
array's inner nets never reach the channel. Tracks whose spans do not overlap share a height,
which keeps the rows of small drivers low.

The reference row is the widest part. XNR alone is 50 fingers of 1.5 um by 9 um, so the row of
XNR and XNM is 544 um long and sets the width of the cell. It is split about the channel, and the
rows above it are much shorter, so the upper corners of the cell stay empty.

The rows are listed below from the bottom of each stack.

| Stack | Row | Devices | Arrangement |
|---|---|---|---|
| both | 1 | XNR, XNM | one row across the channel, see section 2 |
| left | 2 | XNRC; XNMC | one island each, dummies at the ends |
| left | 3 | XIVP, XN1P, XN2P; XOSS; XOS; XO1P; XO2P | power-down and wake-up PMOS |
| left | 4 | XO1N; XOR; XN1N, XN2N; XIVN, XO2N; XHP; XHT, XBT; XNT | the same in NMOS, tail devices nearest the channel |
| left | 5 | XRT | rppd, 0.5 um wide, folded nine times |
| left | 6 | XOC, XCT | MIMs, XOC nearest the channel |
| right | 2 | XIN, XDN, XFN of every bit | one slice a bit |
| right | 3 | XIP, XDP, XFP of every bit | one slice a bit |
| right | 4 | XSP, XSN of every bit; XST | one slice a bit, XST last |
| right | 5 | XU0 to XU5, XUT, XPD | unit array, see section 2 |

The three sliced rows line up bit by bit, bit 0 nearest the channel, so each bit's switch pair
lies directly above its drivers and directly below the array. Every MIM plate leaves on a tab
towards the channel and drops to Metal2 through a via stack. The top plate's stack lands on a
Metal5 pad of its own beside the bottom plate.

## 2. Matching

The 79 units of the shared gate line PG (XU0 to XU5, XUT and XPD, 2 um by 4 um each) form one
array of five rows of 16 places, with a dummy row above and below and a dummy at each end of every
row. Units come in pairs that share their drain. The table gives the group of each pair (0 to 5
for XU0 to XU5, T for XUT, P for XPD), from the top row down.

| Row | Pairs, left to right |
|---|---|
| 5 | 5 4 5 T T 5 4 5 |
| 4 | 3 5 2 5 5 P 5 3 |
| 3 | XU0, then 4 T 4 1 4 T 4, then a dummy |
| 2 | 3 5 P 5 5 2 5 3 |
| 1 | 5 4 5 T T 5 4 5 |

Rows 1 and 2 are rows 5 and 4 turned through 180 degrees, and row 3 is symmetric, so the
centroid of every group lies at the centre of the array, on XU1's shared drain. XU5's two halves
of 16 units each lie above and below the centre. XU0 is a single unit, which can only stand at
the end of a row in a drain-sharing array, so it takes the channel end of the centre row, 33 um
from the centre. An N+ well tie runs between every two rows of the array (doc/failures.md 49),
so every unit row has the same surroundings.

The reference row is XNR and XNM in one row of 56 fingers. The half left of the channel is an
XNR finger at the outer end, 13 drain-sharing pairs with one XNM pair in the middle, and an XNM
finger at the channel end. The right half is its mirror image, so both centroids lie at the
channel's centre.

Dummy fingers close every island of the array, the reference row and the cascode row. A dummy's
gate meets the strip on its left in Metal1, so it carries no current, takes no gate track, and
LVS drops it as a shorted device.

## 3. Tail-line resistor and capacitors

XRT is the kit's rppd PCell, 0.5 um wide with nine bends and stripes of 95.145 um along the row,
in a P+ ring to VSS. LVS reads its centre line as 962.07 um against the schematic's 960 um, and
the extracted netlist keeps the PCell's stripe length and bends, so the model counts the bends.
Magic gives the resistor body a node of its own with 71 fF to the substrate, tied off through
1e15 ohm, so that capacitance is missing from TR and VTN in the extracted runs. XCT (52 um by
52 um) and XOC (10 um by 10 um) are cmim PCells.

## 4. Verification

The figures below come from `signoff run signoff/dac.toml -j 2` on the working tree after
`make layout`, which ended SIGNOFF PASS, and from `tools/rules.py build/gds/dac.gds --top dac`.

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks (main and maximal) | no violation; density and antenna rules not run |
| LVS, Magic extraction against build/netlist/dac_lvs.spice | 130 devices (parallel fingers merged), 69 nets and 13 ports match uniquely |
| Extraction, capacitance only | 1455 fF of wiring |
| Planted fault tests/faults/dac_layout_strap_ends.patch | caught by LVS |
| tools/rules.py, LU.b and the wide-line spacing rules | every count 0 |
| Row dac_alone_monotonic | met at every corner, section 6 |

The schematic that LVS reads is written by make from the block netlist without its cparasitic
wire loads.

## 5. Wiring loads

The table compares the extracted wiring of the nets that carry a wire load in the schematic.
Each value is the net's total in build/signoff/dac/netlists/dac.spice, coupling to other nets
included.

| Net | Load | Estimate (fF) | Extracted (fF) |
|---|---|---|---|
| PG | XW1 | 50 | 192 |
| I2P | XW2 | 20 | 31 |
| I2N | XW3 | 20 | 19 |
| IREF | XW4 | 10 | 386 |
| TD | XW5 | 5 | 37 |
| VTN | XW6 | 50 | 23 |

IREF runs along both halves of the reference row and reaches all 112 reference gates, and
305 fF of its wiring is to VSS. The gate area on IREF is 1652 um2, so the wiring adds a few
percent to its load. PG couples 151 fF to VDD, beside the 632 um2 of unit gate that holds it in
power-down. XW6 and part of XW2 and XW3 stand for the lines from the DAC to the core, which lie
outside this cell, so the extraction does not give them.

## 6. DAC alone

benches/dac_alone.sp feeds IREF from an ideal 30 uA source, holds I2P and I2N at 0.3 V, keeps
PWRDN low and steps the code through all 64 values at the operating point. The row asks for a
smallest step of I2P of at least 0 LSB, a monotonic DAC. The table gives the figures of the
extracted cell at each corner. The supply current is the block's own, without IREF.

| Corner | Smallest step (LSB) | Iu (uA) | INL (LSB) | Supply (uA) |
|---|---|---|---|---|
| tt | 0.99949 | 0.9100 | 0.00047 | 71.9 |
| ss_hot | 0.99948 | 0.9022 | 0.00049 | 71.3 |
| ss_cold | 0.99950 | 0.8988 | 0.00047 | 71.0 |
| ff_cold | 0.99941 | 0.9171 | 0.00055 | 72.4 |
| ff_hot | 0.99921 | 0.9111 | 0.00074 | 72.0 |

The row holds at every corner with no mismatch, and the extracted and schematic netlists give the
same figures at tt, since capacitance does not change an operating point. Mismatch is not
simulated in this configuration.
