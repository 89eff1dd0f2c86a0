# Kitegain noise split at 3 MHz

## 1. Method

The split is a .noise estimate on the schematic netlists at tt (1.2 V, 27 C), code 63, at one
frequency, 3 MHz. `make noise-split` runs sweeps/noise_split.sp through `signoff sim` and reads
the result with tools/noise_split.py. The deck gives the noise analysis a summary point, so
ngspice writes the output noise of every device, and its output is the differential output
current (i(VOP) - i(VON))/2, sensed by two noiseless controlled sources at 1 V/A. Each device's
output noise current divided by the channel's current gain at 3 MHz (3.806 from the source
current) is its input-referred share. A device is one instance line of a leaf cell, so the
elements inside one kit subcircuit count together.

Shares add in quadrature. The parser fails unless the devices make up ngspice's own output total
and that total over the gain matches ngspice's input-referred density, both within 1%.

## 2. Split by device

The table lists every device above 1 pA/rtHz, largest first. `make noise-split` prints all 146.

| Device | Block   | Role                                  | pA/rtHz |
|--------|---------|---------------------------------------|--------:|
| XP1    | rgc     | half copy of i_s into the splitter    |   5.786 |
| XPR    | rgc     | PMOS diode of the i_s copies          |   4.591 |
| XJN    | omirror | fold source on I3N                    |   4.352 |
| XJP    | omirror | fold source on I3P                    |   4.284 |
| XFP    | omirror | sources FP into S                     |   3.348 |
| XTP    | omirror | PMOS diode of FP                      |   3.302 |
| XSS    | rgc     | 2 IB sink at S                        |   3.154 |
| XML    | mult    | common-source sink, 2 IB              |   3.122 |
| XB2    | mult    | pair B                                |   3.116 |
| XB1    | mult    | pair B                                |   3.066 |
| XMN    | omirror | FN diode                              |   3.027 |
| XMP    | omirror | FP diode                              |   2.953 |
| XFN    | omirror | sinks FN from S                       |   2.530 |
| XTN    | omirror | turns FP                              |   2.459 |
| XD1    | mult    | splitter, lower device                |   2.158 |
| XD2    | mult    | splitter, lower device                |   2.124 |
| XPK    | omirror | VK line source                        |   1.160 |
| XA2    | mult    | pair A                                |   1.105 |
| XA1    | mult    | pair A                                |   1.085 |

## 3. Split by block

The block sums below are quadrature sums of their devices. The bench's own resistors (mainly the
50 kohm source) are listed as bench.

| Block   | pA/rtHz |
|---------|--------:|
| omirror |   9.642 |
| rgc     |   8.164 |
| mult    |   6.451 |
| bias    |   1.591 |
| bench   |   0.576 |
| dac     |   0.196 |
| Total   |  14.287 |

The total is 14.3 pA/rtHz at 3 MHz, as the noise bench reads at tt. The plan allows no single
device above 3 pA/rtHz, and 11 devices exceed it, led by the rgc's half copy XP1 and its diode XPR
and by the fold sources XJN and XJP; the cap is listed in signoff/pending.

## 4. Run

The figures come from `make noise-split` on the cells with the stacked splitter and the
cascoded mirror diodes. Any change to a cell needs a new run, and only tt was run.
