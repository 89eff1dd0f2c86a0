* ---------------------------------------------------------------------------
* routes.spice  Wiring between the blocks, estimated
* ---------------------------------------------------------------------------
* Each block runs as its extraction, which holds its wiring up to its pins.
* The channel has no drawn top level, so the routes from pin to pin are these
* loads, at the values the block schematics gave them before they were drawn.
.subckt routes VSS VBN VBP VBT VBTP VTN I2P I2N I3P I3N IS1 S VS OUTP OUTN
* bias lines to every block
XWBN  VBN  VSS cparasitic C=50f
XWBP  VBP  VSS cparasitic C=50f
XWBT  VBT  VSS cparasitic C=50f
XWBTP VBTP VSS cparasitic C=50f

* dac to core
XWTN  VTN  VSS cparasitic C=50f
XW2P  I2P  VSS cparasitic C=20f
XW2N  I2N  VSS cparasitic C=20f

* fold nodes between core and servo
XW3P  I3P  VSS cparasitic C=15f
XW3N  I3N  VSS cparasitic C=15f

* rgc to core, input and outputs to the pins
XWIS  IS1  VSS cparasitic C=20f
XWS   S    VSS cparasitic C=30f
XWVS  VS   VSS cparasitic C=20f
XWOP  OUTP VSS cparasitic C=30f
XWON  OUTN VSS cparasitic C=30f
.ends routes
