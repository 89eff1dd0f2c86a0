# loop_gate_lines, attempt 3: output copies behind 20 kohm

Row loop_gate_lines counts the gates on GN, GP and TP in omirror; the review's R15 allows two
and the design has three on GN and GP (doc/failures.md 35).

## Change
On a copy of build/netlist/omirror.spice, XON and XOP take their gates from new lines GNO and
GPO, each fed from GN or GP through a kit rppd, w = 0.5 um, l = 40 um (about 20 kohm):

    XON FON GNO VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
    XOP FOP GPO VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
    XRON GN GNO VSS rppd w=0.5u l=40u m=1 b=0
    XROP GP GPO VSS rppd w=0.5u l=40u m=1 b=0

GN and GP then drive two gates each, so the count would read 2.

## Runs
`signoff sim signoff/kitegain.toml BENCH --corner C --samples 0 --schematic` on the copy, with
the core from its schematic, against the same runs on the unchanged netlist. The mirrors were
as drawn before the resizing of failure 36.

| Figure | Unchanged | Attempt 3 |
|---|---|---|
| bandwidth at ss_hot (MHz) | 18.48 | 16.53 |
| loop gain peak at ff_cold | 0.6729 | 0.6683 |
| noise at ff_hot (pA/rtHz) | 16.83 | 17.05 |
| ff_fb_match at ff_cold (%) | 0.965 | 0.967 |

With an ideal voltage buffer (a VCVS) in place of the resistors the bandwidth at ss_hot reads
20.19 MHz: the third gate costs bandwidth, but the resistor's pole in the output path costs
more than the diode lines gain.

## Result
Not kept: the bandwidth falls at every resistance tried, and at the loop's frequencies the
copies still load GN and GP through the resistor.
