* ---------------------------------------------------------------------------
* env.inc  Bench surroundings of the Kitegain channel
* ---------------------------------------------------------------------------
* supply
VDD vdd 0 {vdd}

* servo integrating: its capacitor is open at DC, so an operating point is
* the servo's settled state
VAZ az 0 {vdd}

* power-down pin low, and the bias currents into the pins from a 10 Mohm ||
* 0.2 pF cascoded source; the power-down benches alter all three PWLs, so the
* sources go off with PWRDN as the chip's shared reference would. Each has a
* DC value too: source stepping scales it, and leaves a PWL value unscaled.
VPWRDN pwrdn 0 dc 0 PWL(0 0 1 0)
IIB   vdd ib dc 30u PWL(0 30u 1 30u)
RIB   ib 0 10meg
CIB   ib 0 0.2p
IIREF vdd iref dc 30u PWL(0 30u 1 30u)
RIREF iref 0 10meg
CIREF iref 0 0.2p

* source: 50 kohm || 1 pF returned to VS, current probe at IIN
RSRC src vs 50k
CSRC src vs 1p
VIIN src sig 0

* loads: 1 kohm || 0.5 pF to 0.6 V, current probes
VCM cm 0 0.6
VOP outp lp 0
RLP lp cm 1k
CLP lp cm 0.5p
VON outn ln 0
RLN ln cm 1k
CLN ln cm 0.5p
