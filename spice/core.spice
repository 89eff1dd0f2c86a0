* ---------------------------------------------------------------------------
* core.spice  Multiplier and output mirrors, the drawn core
* ---------------------------------------------------------------------------
.subckt core VDD VSS IS1 IS3 S I2P I2N OUTP OUTN VBN VBP
xmult    VDD VSS IS1 VBN VBP I2P I2N I3P I3N mult
xomirror VDD VSS I3P I3N S IS1 IS3 OUTP OUTN VBN VBP omirror
.ends core
