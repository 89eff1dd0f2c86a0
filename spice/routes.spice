* ---------------------------------------------------------------------------
* routes.spice  Wiring between the blocks, estimated
* ---------------------------------------------------------------------------
* Each block runs as its extraction, which holds its wiring up to its pins.
* The channel has no drawn top level, so the routes from pin to pin are these
* loads: 0.1 fF per um of Metal3 over the lengths of a floorplan with the DAC
* along the bottom, the core above its middle, the rgc and the bias to the
* left of the core and the servo to its right.
.subckt routes VSS VBN VBP VBT VBTP VTN I2P I2N I3P I3N IS1 S VS OUTP OUTN
* bias lines: to the rgc, core, servo and DAC, about 400 um
XWBN  VBN  VSS cparasitic C=40f
XWBP  VBP  VSS cparasitic C=40f

* bias lines: to the rgc only, about 60 um
XWBT  VBT  VSS cparasitic C=6f
XWBTP VBTP VSS cparasitic C=6f

* dac to core, about 80 um
XWTN  VTN  VSS cparasitic C=8f
XW2P  I2P  VSS cparasitic C=8f
XW2N  I2N  VSS cparasitic C=8f

* fold nodes, core to servo, about 60 um
XW3P  I3P  VSS cparasitic C=6f
XW3N  I3N  VSS cparasitic C=6f

* rgc to core, about 40 um; input and its return, 80 and 50 um
XWIS  IS1  VSS cparasitic C=4f
XWS   S    VSS cparasitic C=8f
XWVS  VS   VSS cparasitic C=5f

* outputs to the servo's sense resistors and the pins, about 150 um
XWOP  OUTP VSS cparasitic C=15f
XWON  OUTN VSS cparasitic C=15f
.ends routes
