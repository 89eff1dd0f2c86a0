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
| XP1    | rgc     | half copy of i_s into the splitter    |   5.637 |
| XPR    | rgc     | PMOS diode of the i_s copies          |   4.532 |
| XJP    | omirror | fold source on I3P                    |   4.324 |
| XJN    | omirror | fold source on I3N                    |   4.253 |
| XFP    | omirror | sources FP into S                     |   3.363 |
| XML    | mult    | level-shift sink, 2 IB                |   3.318 |
| XTP    | omirror | PMOS diode of FP                      |   3.207 |
| XSS    | rgc     | 2 IB sink at S                        |   3.154 |
| XB2    | mult    | pair B                                |   3.134 |
| XB1    | mult    | pair B                                |   2.918 |
| XMN    | omirror | FN diode                              |   2.853 |
| XMP    | omirror | FP diode                              |   2.784 |
| XFN    | omirror | sinks FN from S                       |   2.367 |
| XTN    | omirror | turns FP                              |   2.289 |
| XD1    | mult    | input diode                           |   2.102 |
| XD2    | mult    | second diode                          |   2.049 |
| XPD    | mult    | feed of XD2                           |   1.151 |
| XA2    | mult    | pair A                                |   1.063 |

## 3. Split by block

The block sums below are quadrature sums of their devices. The bench's own resistors (mainly the
50 kohm source) are listed as bench.

| Block   | pA/rtHz |
|---------|--------:|
| omirror |   9.343 |
| rgc     |   8.022 |
| mult    |   6.521 |
| bias    |   1.565 |
| bench   |   0.576 |
| dac     |   0.555 |
| Total   |  14.045 |

The total agrees with the noise bench, which reads 14.0 pA/rtHz at 3 MHz and 13.64 pA/rtHz
averaged over 1 to 10 MHz at tt. The plan allows no single device above 3 pA/rtHz, and nine
devices exceed it, led by the rgc's half copy XP1 and its diode XPR and by the fold sources XJP
and XJN.

## 4. Run

The figures come from `make noise-split` on the cells of commit 695d3b5 (the differential
readout). Any change to a cell needs a new run, and only tt was run.
