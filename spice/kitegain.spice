* ---------------------------------------------------------------------------
* kitegain.spice  Kitegain channel, dB-linear current-mode VGA
* ---------------------------------------------------------------------------
.include spice/core.spice
.include spice/routes.spice

.subckt kitegain VDD VSS IIN VS OUTP OUTN IB IREF D0 D1 D2 D3 D4 D5 AZ PWRDN
xbias VDD VSS IB VBN VBP VBT VBTP PWRDN bias
xdac  VDD VSS IREF D0 D1 D2 D3 D4 D5 I2P I2N VTN PWRDN dac
xrgc  VDD VSS IIN IIN VS VBN VBTP IS1 OUTN PWRDN rgc
xcore VDD VSS IS1 IIN I2P I2N OUTP OUTN VBN VBP VTN I3P I3N PWRDN core
xservo VDD VSS OUTP OUTN I3P I3N AZ VBN VBP PWRDN servo
xroutes VSS VBN VBP VBT VBTP VTN I2P I2N I3P I3N IS1 IIN VS OUTP OUTN routes
.ends kitegain
