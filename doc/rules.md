# Own layout rule checks

tools/rules.py measures two of the kit's rules on a GDS with KLayout's Python module, apart from
the kit's own DRC deck: the substrate tie reach LU.b and the spacing beside wide metal lines. The
top cell is flattened, every layer is merged, and each rule prints one line `RULE = COUNT`. Markers
go to stderr, the first 20 of each rule with their boxes in um.

## 1. Rules

The rules and their values are those of the kit's rule document, "SG13G2 Layout Rules", Rev. 0.4
(libs.doc/doc/SG13G2_os_layout_rules.pdf), in the sections given in the table.

| Rule | Section | Layer | Applies where | Limit |
|---|---|---|---|---|
| LU.b | 7.2.2 | Activ | every part of N+ Activ outside NWell | within 20 um of a substrate tie |
| M1.e | 5.16 | Metal1 | one line wider than 0.3 um, parallel run above 1 um | space >= 0.22 um |
| M1.f | 5.16 | Metal1 | one line wider than 10 um, parallel run above 10 um | space >= 0.60 um |
| M2.e to M5.e | 5.17 | Metal2 to Metal5 | one line wider than 0.39 um, parallel run above 1 um | space >= 0.24 um |
| M2.f to M5.f | 5.17 | Metal2 to Metal5 | one line wider than 10 um, parallel run above 10 um | space >= 0.60 um |
| TM2.bR | 5.25 | TopMetal2 | one line wider than 5 um, parallel run above 50 um | space >= 5.00 um |

The layers are read by their GDS numbers, which are listed below as the rule document's layer
table and the kit's layers_def.drc give them.

| Layer | GDS | Layer | GDS |
|---|---|---|---|
| Activ | 1/0 | Metal1 | 8/0 |
| Cont | 6/0 | Metal2 | 10/0 |
| nSD:block | 7/21 | Metal3 | 30/0 |
| pSD | 14/0 | Metal4 | 50/0 |
| NWell | 31/0 | Metal5 | 67/0 |
| | | TopMetal2 | 134/0 |

## 2. Method

N+ is Activ outside pSD and nSD:block, as the kit defines nSD. A substrate tie is P+ Activ (Activ
under pSD) outside NWell that a contact overlaps. N+ outside NWell is first cut by the ties sized by
14 um, which reaches at most 19.8 um at square or cut corners. What is left is cut by the
Minkowski sum of the nearby ties with a 256-gon whose corners lie on the 20 um circle, so the reach
is short by at most 2 nm between corners. Each piece of N+ that remains is one marker, so a strip
that is partly out of reach is flagged for the part beyond.

For the spacing rules the wide parts of a layer are found by an opening, a sizing down and up by
half the width, which drops a line of exactly that width. KLayout's separation check between the
layer and its wide parts then reports facing edges closer than the space, with the projection
metric and a minimum projection one database unit above the parallel run. Shielding is off, and
the gaps that two wide lines report from both sides are merged into one marker. A notch inside
one polygon counts like a space between two. Corners that face corners have no parallel run and
are left to the plain spacing rules.

## 3. Use

The check runs on the drawn core with `make rules`, which reads build/gds/core.gds, top cell
core. The exit status is given in the table.

| Status | Meaning |
|---|---|
| 0 | every count is zero |
| 1 | at least one marker |
| 2 | nothing measured: no klayout module, missing, empty or unreadable file, no such top cell, several top cells and none named, an empty top cell, a width that can't be halved on the grid |

Without `--top` the layout must have exactly one top cell. Nothing is printed on stdout when the
status is 2.

## 4. Tests and run time

tests/test_rules.py draws its own layouts with klayout.db in a temporary folder and runs the
tool on each (35 tests, `make unit`). Every rule has a failing and a passing case. Metal1,
Metal2 and TopMetal2 are also tested on both sides of the width and run, with the limits
themselves passing, and every layer of the table is typed out again in the test so that a
swapped layer fails. The tie reach is tested along an axis
(15 and 19.5 um pass, 20.5 and 25 um fail) and on the diagonal (19.8 um passes, 21.2 um fails).
Missing, empty, garbled and truncated files, a missing top cell and a missing klayout module
must give status 2.

The run times below were measured on the design machine with one thread, for the whole command.

| Layout | Shapes | Result | Time |
|---|---|---|---|
| FieldTest field, 200 um by 200 um, Metal1 to Metal5 and 400 N+ strips, hole of 5 by 5 ties | 2,837 | LU.b 6, M2.e 3 | 0.4 s |
| 200 um by 200 um, random line pieces on Metal1 to Metal5, 1,600 N+ areas | 25,820 | clean | 1.1 s |
| 200 um by 200 um, 5,000 N+ areas and 5,000 ties on a 2 um grid | 20,000 | clean | 0.9 s |

## 5. Differences from the kit's deck

The kit's KLayout deck (libs.tech/klayout/tech/drc/rule_decks) checks the same rules in other
ways, and the differences are listed here. The rule values agree with the rule document.

| Item | Kit | rules.py |
|---|---|---|
| LU.b scope | N+ in PWell, which the document defines as NOT (NWell OR PWell:block) | N+ outside NWell, PWell:block included |
| LU.b tie | pSD Activ in PWell, with or without a contact | P+ Activ outside NWell with a contact |
| LU.b extent | flags an N+ area only when no part of it is in reach | flags every part beyond reach |
| LU.b reach | 40 octagon sizings of 0.5 um | 256-gon on the 20 um circle |
| Wide lines | separation check with shielding on, which misses two wide lines facing each other | shielding off |
| TM2.bR | a recommended rule, run only with recommended rules on, and not checked within IND (Note 1 of 5.25) | checked on all TopMetal2 |

Two of these were confirmed with the kit's run_drc.py. Two Metal1 lines 0.5 um wide, 0.21 um
apart over 10 um, pass the kit's metal1 table and give M1.e = 1 here. An N+ strip from 5 to 30 um
beside the only tie passes the kit's latchup table and gives LU.b = 1 here, as does an N+ area
5 um from a P+ Activ that has no contact. The rule document also says that latch-up rules are not
checked by default. The deck's messages for M1.e, Mn.e and TM2.bR print half the width limit
(0.15 um for M1.e), while the checks themselves use the full width.
