* ---------------------------------------------------------------------------
* core.spice  Multiplier and output mirrors, the drawn core
* ---------------------------------------------------------------------------
.subckt core VDD VSS IS1 S I2P I2N OUTP OUTN VBN VBP VTN I3P I3N PWRDN
xmult    VDD VSS IS1 VBN VBP VTN I2P I2N I3P I3N PD mult
xomirror VDD VSS I3P I3N S PD OUTP OUTN VBP PWRDN omirror
.ends core
