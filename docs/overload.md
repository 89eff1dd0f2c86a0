# Overload recovery

The channel was driven at code 63 with a 2 uA tone at 4 MHz, and a 100 uA burst of one 5 MHz
cycle was added from 1.0 to 1.2 us. The code then stayed at 63 until 4 us and ramped from 0 to 63
at 0.5 us a code. The recovery time is the time from the burst's end until every later whole
cycle of the tone, up to 4 us, has the amplitude and offset of the cycles before the burst within
5% of that amplitude (tools/measure.py recovery).

The run was `make overload` (sweeps/overload.toml, bench sweeps/overload.sp), on the schematic
netlists at tt, 1.2 V, 27 C. It is not part of CI and was run once.

| Figure | Value | Run |
|---|---|---|
| Recovery time after the burst | 0.25 us, the first whole cycle after the burst | `make overload`, schematic, tt |
| Tone at the output before the burst | 9.62 uA amplitude, -7.78 uA offset | same run |
| Tone in the cycle of the burst's end | 30.8 uA amplitude, -23.2 uA offset | same run |

The figure is bounded below by the measurement's one-cycle window (0.25 us at 4 MHz): the cycle
that starts at the burst's end already matches. Other corners were not run.
