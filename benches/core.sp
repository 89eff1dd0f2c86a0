core: x of the drawn core at codes 0 and 63, read at S
* ---------------------------------------------------------------------------
* core.sp  Multiplier gain x of the core alone
* ---------------------------------------------------------------------------
* The core hands I3N - I3P to S through its 1:1 feedback copy, so x is read
* there: x = -dI(S)/(2 dI(IS1)), the sign and scale of benches/mult.sp.
* The bias lines come from unit diodes, IS1 from six PMOS units at VBP, and
* I2P and I2N from long PMOS mirrors that stand in for the DAC's units.
.param iu = 0.9u

VDD vdd 0 {vdd}
XDUT vdd 0 is1 s i2p i2n outp outn vbn vbp vtn i3p i3n pwrdn core
VPWRDN pwrdn 0 0

* bias lines
IBN  vdd vbn 30u
XNB  vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=4 m=1
IBP  vbp 0 30u
XPB  vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
ITN  vdd vtn {12*iu}
XNT  vtn vtn 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* input: IB from PMOS units, test current beside it
XFEED is1 vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=6 m=1
IFEED vdd is1 dc 0 ac 1

* DAC stand-in
IRP  rp 0 0
XRP  rp rp vdd vdd sg13_lv_pmos w=16u l=4u ng=8 m=1
XCP  i2p rp vdd vdd sg13_lv_pmos w=16u l=4u ng=8 m=1
IRN  rn 0 {63*iu}
XRN  rn rn vdd vdd sg13_lv_pmos w=16u l=4u ng=8 m=1
XCN  i2n rn vdd vdd sg13_lv_pmos w=16u l=4u ng=8 m=1

* servo stand-in: its fold-source unit a side, as steered at balance
XUA  i3n vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XUB  i3p vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* S held at the level of VS, outputs into their loads
VSH  s 0 0.3
VCM  cm 0 0.6
RLP  outp cm 1k
CLP  outp cm 0.5p
RLN  outn cm 1k
CLN  outn cm 0.5p
XPO  outn vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=12 m=1
.option method=gear reltol=1e-4

.control
let x0 = 0
let x63 = 0
ac lin 1 100k 100k
let x0 = -real(i(vsh))/2
destroy
* code 63: 63 iu through the other side
alter irp dc = 56.7u
alter irn dc = 0
ac lin 1 100k 100k
let x63 = -real(i(vsh))/2
echo "x_c0 = $&x0"
echo "x_c63 = $&x63"
.endc
.end
