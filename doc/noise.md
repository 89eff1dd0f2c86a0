# Kitegain noise split at 3 MHz

## 1. Method

The split is a .noise estimate at one frequency, 3 MHz, at code 63. Bench noise_split
(benches/noise_split.sp) runs it in the sign-off at every corner, and tools/noise_split.py, its
post step, reads the result. The deck gives the noise analysis a summary point, so ngspice writes
the output noise of every device, and its output is the differential output current
(i(VOP) - i(VON))/2, sensed by two noiseless controlled sources at 1 V/A. Each device's output
noise current divided by the channel's current gain at 3 MHz (4.462 from the source current at
tt) is its input-referred share.

A device is one instance line of a cell, so the elements inside one kit subcircuit count
together, and the DAC's unit array, one instance in dac.sch, counts as the single device
XARRAY. The tool reads each instance's nets from the deck that ran. Within one subcircuit, the
instances of one model that share gate, body and the two channel nets (in either order) are one
device, so the fingers that the extraction of the drawn core splits out add up again. A drawn
device keeps its name, and a device of the extracted core is named by its nets, channel, gate,
channel and body (i3n/VBP/VDD/VDD is XJN).

Shares add in quadrature. The parser fails unless the devices make up ngspice's own output total
and that total over the gain matches ngspice's input-referred density, both within 1%. Row
noise_device takes the largest device of the channel; the bench's own resistors do not count.

## 2. Split by device

The table lists every device above 1 pA/rtHz, largest first. `make noise-split` prints all
87 and the bench's resistors; the DAC's generated array counts as one device, XARRAY.

| Device | Block   | Role                                  | pA/rtHz |
|--------|---------|---------------------------------------|--------:|
| XP1    | rgc     | half copy of i_s into the splitter    |    6.932 |
| XPR    | rgc     | PMOS diode of the i_s copies          |    5.477 |
| XJN    | omirror | fold source on I3N                    |    5.105 |
| XJP    | omirror | fold source on I3P                    |    4.961 |
| XFP    | omirror | sources FP into S                     |    4.057 |
| XTP    | omirror | PMOS diode of FP                      |    4.019 |
| XB2    | mult    | pair B                                |    3.849 |
| XB1    | mult    | pair B                                |    3.782 |
| XSS    | rgc     | 2 IB sink at S                        |    3.719 |
| XML    | mult    | common-source sink, 2 IB              |    3.711 |
| XMN    | omirror | FN diode                              |    3.499 |
| XMP    | omirror | FP diode                              |    3.369 |
| XFN    | omirror | sinks FN from S                       |    2.886 |
| XTN    | omirror | turns FP                              |    2.776 |
| XD1    | mult    | splitter, lower device                |    2.644 |
| XD2    | mult    | splitter, lower device                |    2.623 |
| XRF    | rgc     | filter on the direct copy's gate      |    1.450 |
| XA2    | mult    | pair A                                |    1.332 |
| XA1    | mult    | pair A                                |    1.307 |
| XPK    | omirror | VK line source                        |    1.174 |
| XMA    | rgc     | rgc amplifier                         |    1.132 |
| XAN    | omirror | gain-boost sense, N                   |    1.060 |
| XAP    | omirror | gain-boost sense, P                   |    1.059 |
| XMAL   | rgc     | rgc amplifier load                    |    1.008 |

## 3. Split by block

The block sums below are quadrature sums of their devices. The bench's own resistors (mainly the
50 kohm source) are listed as bench.

| Block   | pA/rtHz |
|---------|--------:|
| omirror |  11.311 |
| rgc     |   9.846 |
| mult    |   7.879 |
| bias    |   1.979 |
| bench   |   0.576 |
| dac     |   0.312 |
| Total   |  17.068 |

The total is 17.1 pA/rtHz at 3 MHz; the noise bench's 1 to 10 MHz average reads 16.6 at tt (core extracted).
The plan allows no single device above 3 pA/rtHz, and 12 devices exceed it, led by the rgc's half
copy XP1 and its diode XPR and by the fold sources XJN and XJP. Row noise_device holds the
cap (section 4). The class-A currents at 1.5 IB (doc/failures.md 28) raised every current
source's share by about the square root of 1.5.

## 4. Row noise_device

The row's figure at each corner is given below, from bench noise_split in the final run (CI's
`signoff run` on a fresh clone at commit 658eb82, with the offset servo and its wire loads), with the core
extracted. XP1 sets it at every corner. The last column is the servo's block share.

| Corner  | Largest device | pA/rtHz | Total pA/rtHz | Servo pA/rtHz |
|---------|----------------|--------:|--------------:|--------------:|
| tt      | XP1 (rgc)      |   6.869 |        17.023 |         2.274 |
| ss_hot  | XP1 (rgc)      |   7.068 |        17.276 |         2.279 |
| ss_cold | XP1 (rgc)      |   6.888 |        17.043 |         2.191 |
| ff_cold | XP1 (rgc)      |   6.730 |        16.917 |         2.307 |
| ff_hot  | XP1 (rgc)      |   6.964 |        17.234 |         2.365 |

The row is out of reach at these currents and this supply. The three measured attempts are in
doc/attempts and doc/failures.md 33. Of the servo's share at tt, the two fold-source units it
steers (1.03 each) were part of XJN and XJP before; its own devices add the steering pair's
degeneration XRD (1.25), the steering devices XTA and XTB (0.71, 0.68) and the zero resistor XRZ
behind its 2 pF filter (0.55), against the architecture's 1 pA/rtHz for the servo.

## 5. Run

The tables of sections 2 and 3 come from `make noise-split`, which runs the bench at tt with
`--schematic` so that the devices keep their drawn names; the run behind them was made on
2026-12-25 at commit 89eecec (the rgc's filter XRF and the 12.5 um2 mirror units), before the
servo. They were not run again with the servo; section 4 gives the later run's figures.
