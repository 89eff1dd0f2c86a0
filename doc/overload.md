# Overload recovery

The channel was driven at code 63 with a 2 uA tone at 4 MHz, and a 100 uA burst of one 5 MHz
cycle was added from 1.0 to 1.2 us. The code then stayed at 63 until 4 us and ramped from 0 to 63
at 0.5 us a code. The recovery time is the time from the burst's end until every later whole
cycle of the tone, up to 4 us, has the amplitude and offset of the cycles before the burst within
5% of that amplitude (tools/measure.py recovery).

The run was `make overload` (sweeps/overload.toml, bench sweeps/overload.sp), on the schematic
netlists of the channel at commit 4fffab3, with its class-A currents at 1.5 IB (VS replica at
90 uA), at tt, ss_cold and ff_hot. It is
not part of CI. The
tone figures were fitted from the same record with tools/measure.py's window fit.

| Figure | Value | Run |
|---|---|---|
| Recovery time after the burst, tt | 0.25 us, every cycle matching from the second after the burst | `make overload`, schematic, tt |
| Recovery time after the burst, ss_cold | 0.25 us | `make overload`, schematic, ss_cold |
| Recovery time after the burst, ff_hot | 0.25 us | `make overload`, schematic, ff_hot |

The figure has the resolution of one tone cycle (0.25 us at 4 MHz): the cycle that starts at the
burst's end does not yet match, and every cycle from the next one on does, at all three corners.
The tone figures of the first cut are not repeated here; the other two corners were not run.
