# Kitegain noise split at 3 MHz

## 1. Method

The split is a .noise estimate on the schematic netlists at tt (1.2 V, 27 C), code 63, at one
frequency, 3 MHz. `make noise-split` runs sweeps/noise_split.sp through `signoff sim` and reads
the result with tools/noise_split.py. The deck gives the noise analysis a summary point, so
ngspice writes the output noise of every device, and its output is the differential output
current (i(VOP) - i(VON))/2, sensed by two noiseless controlled sources at 1 V/A. Each device's
output noise current divided by the channel's current gain at 3 MHz (4.505 from the source
current) is its input-referred share. A device is one instance line of a leaf cell, so the
elements inside one kit subcircuit count together, and the DAC's unit array, one instance in
dac.sch, counts as the single device XARRAY.

Shares add in quadrature. The parser fails unless the devices make up ngspice's own output total
and that total over the gain matches ngspice's input-referred density, both within 1%.

## 2. Split by device

The table lists every device above 1 pA/rtHz, largest first. `make noise-split` prints all
86; the DAC's generated array counts as one device, XARRAY.

| Device | Block   | Role                                  | pA/rtHz |
|--------|---------|---------------------------------------|--------:|
| XP1    | rgc     | half copy of i_s into the splitter    |   6.970 |
| XPR    | rgc     | PMOS diode of the i_s copies          |   5.498 |
| XJN    | omirror | fold source on I3N                    |   5.141 |
| XJP    | omirror | fold source on I3P                    |   4.956 |
| XFP    | omirror | sources FP into S                     |   4.007 |
| XTP    | omirror | PMOS diode of FP                      |   3.938 |
| XB2    | mult    | pair B                                |   3.873 |
| XB1    | mult    | pair B                                |   3.779 |
| XML    | mult    | common-source sink, 2 IB              |   3.736 |
| XSS    | rgc     | 2 IB sink at S                        |   3.718 |
| XMN    | omirror | FN diode                              |   3.594 |
| XMP    | omirror | FP diode                              |   3.419 |
| XFN    | omirror | sinks FN from S                       |   2.967 |
| XTN    | omirror | turns FP                              |   2.811 |
| XD1    | mult    | splitter, lower device                |   2.641 |
| XD2    | mult    | splitter, lower device                |   2.639 |
| XA2    | mult    | pair A                                |   1.341 |
| XA1    | mult    | pair A                                |   1.306 |
| XPK    | omirror | VK line source                        |   1.151 |
| XMA    | rgc     | rgc amplifier                         |   1.141 |
| XAN    | omirror | gain-boost sense, N                   |   1.064 |
| XAP    | omirror | gain-boost sense, P                   |   1.062 |
| XMAL   | rgc     | rgc amplifier load                    |   1.016 |

## 3. Split by block

The block sums below are quadrature sums of their devices. The bench's own resistors (mainly the
50 kohm source) are listed as bench.

| Block   | pA/rtHz |
|---------|--------:|
| omirror |  11.354 |
| rgc     |   9.779 |
| mult    |   7.908 |
| bias    |   1.960 |
| bench   |   0.576 |
| dac     |   0.418 |
| Total   |  17.071 |

The total is 17.1 pA/rtHz at 3 MHz; the noise bench's 1 to 10 MHz average reads 16.5 at tt.
The plan allows no single device above 3 pA/rtHz, and 12 devices exceed it, led by the rgc's half
copy XP1 and its diode XPR and by the fold sources XJN and XJP; the cap is listed in
signoff/pending. The class-A currents at 1.5 IB (doc/failures.md 28) raised every current
source's share by about the square root of 1.5.

## 4. Run

The figures come from `make noise-split` on the cells with the class-A currents at 1.5 IB.
Any change to a cell needs a new run, and only tt was run.
