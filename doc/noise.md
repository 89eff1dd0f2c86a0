# Kitegain noise split at 3 MHz

## 1. Method

The split is a .noise estimate on the schematic netlists at tt (1.2 V, 27 C), code 63, at one
frequency, 3 MHz. `make noise-split` runs sweeps/noise_split.sp through `signoff sim` and reads
the result with tools/noise_split.py. The deck gives the noise analysis a summary point, so
ngspice writes the output noise of every device, and its output is the differential output
current (i(VOP) - i(VON))/2, sensed by two noiseless controlled sources at 1 V/A. Each device's
output noise current divided by the channel's current gain at 3 MHz (4.471 from the source
current) is its input-referred share. A device is one instance line of a leaf cell, so the
elements inside one kit subcircuit count together, and the DAC's unit array, one instance in
dac.sch, counts as the single device XARRAY.

Shares add in quadrature. The parser fails unless the devices make up ngspice's own output total
and that total over the gain matches ngspice's input-referred density, both within 1%.

## 2. Split by device

The table lists every device above 1 pA/rtHz, largest first. `make noise-split` prints all 91.

| Device | Block   | pA/rtHz |
|---------|--------:|
| omirror |  11.339 |
| rgc     |   9.775 |
| mult    |   7.896 |
| bias    |   1.962 |
| bench   |   0.576 |
| dac     |   0.417 |
| Total   |  17.054 |

The total is 17.1 pA/rtHz at 3 MHz; the noise bench's 1 to 10 MHz average reads 16.0 at tt.
The plan allows no single device above 3 pA/rtHz, and 12 devices exceed it, led by the rgc's half
copy XP1 and its diode XPR and by the fold sources XJN and XJP; the cap is listed in
signoff/pending. The class-A currents at 1.5 IB (doc/failures.md 28) raised every current
source's share by about the square root of 1.5.

## 4. Run

The figures come from `make noise-split` on the cells with the class-A currents at 1.5 IB.
Any change to a cell needs a new run, and only tt was run.
