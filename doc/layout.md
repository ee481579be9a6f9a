# sh_tia: floorplan of the sub-cells

`blocks/sh_tia/layout.py` draws the three sub-cells of sh_tia from
`blocks/sh_tia/sizes.json` with the coif primitives, so that the schematic
netlists and the layouts follow the same sizes. `make` writes them into
`build/sh_tia/layout/`, and `signoff run signoff/sh_tia.toml` signs each
off alone in DRC, LVS and extraction with wire resistance. The top cell
sh_tia is not drawn yet.

## Building and looking at the layouts

| Command | What it does |
|---|---|
| `make` | writes `sh_tia_amp`, `sh_tia_cmfb` and `sh_tia_rnet` (GDS, the coif netlist of the drawn devices, pins) into `build/sh_tia/layout/`, and the matched groups into `build/sh_tia/layout/matched/` |
| `make pictures` | renders each sub-cell to a PNG in `build/sh_tia/pictures/` with the kit's layer colours |
| `make check-centroid` | compares the centroids of the two devices of every matched group |
| `make check-rings` | checks that every gate and resistor body sits in a closed, contacted ring of the right kind |
| `make cc` | reads Cc of each half from the extracted amplifier |

LVS compares each layout with the schematic that `netlist.py` writes into
`build/sh_tia/`, never with the netlist that coif writes beside the GDS.

## Structure

A row holds the fingers of one or a few devices in one diffusion strip,
inside a guard ring of its own: a p+ ring on vss around NMOS rows and
resistor arrays, and an n+ ring in an n-well around PMOS rows, on vdd or,
for the CMFB input pair, on its tail node tc. Each row and array is a GDS
cell of its own, and the sub-cell places them, so that the GDS keeps that
hierarchy (the sub-cell's own cell holds only the routing).

The rows are packed side by side about one vertical axis, x = 0, which is
the axis of symmetry between the two halves of the block. `layout.py`
places them top down in the order that a plan lists them. A middle item is
centred on the axis. A side pair puts the p half's item left of the axis
and the n half's right; the n half's row is drawn by the same generator as
the p half's and mirrored, and the two take the highest place where both
fit. Every item rises until it meets an item above it. Two rows of the
same ring touch, so that their taps merge into one shared side; any other
two keep 0.4 um between bounding boxes (diff/tap.11 and each implant's
own enclosure), or 1.4 um between two n-wells of different nets
(nwell.2a). In the amplifier no item lies more than 88.5 um from the
axis, and the rows that the clock trunks join keep side items 16 um from
it, which leaves a corridor on each side of the clock zone for their own
trunks.

Inside a row the metal is met1 and met2. Each diffusion net has a met2 strip
along the row, each gate net a met2 line over its gate bars, and the ring is
met1. The strip of a p-half net lies as far from the top of its row as the
strip of its n-half twin from the bottom, and in rows that hold both halves
the gates of the n half are contacted below the row where those of the p
half are contacted above, so that both halves of a row see the same metal
around them.

Between rows the nets run on vertical met3 trunks and horizontal met4
straps. A strip, gate line or ring side may be carried along its own metal
over its own row, to the middle of the gap to the item beside it (a row of
the clock zone across its whole corridor), or past the row where nothing
lies beside it. The terminals of a net fall into groups that one x reaches
(a supply's while they share 8 um of x, top down), each group gets a met3
trunk, and the trunks of one net are joined by met4 straps: 0.4 um wide,
1.5 um for vss and vdd. Each strap lies at the y that joins the most
separate parts of its net, and its trunks are carried on to it. The
trunks of a p and n pair stand at x and -x wherever their groups mirror
each other, and a quiet pair that finds no mirrored tracks stops the
build. No trunk or strap crosses a resistor body or a Cc plate, no
strap of a quiet net crosses the clock zone, and no other net's met3
comes within 1.4 um of a Cc plate (capm.11, capm.2b). The ports are
labelled on one trunk of their net, in the order of the schematic's
subcircuit.

Each end of a row has a dummy finger on a diffusion island of its own, with
gate, source, drain and body on the body net, so that LVS drops it as a
shorted device. A row whose neighbouring fingers meet on different nets
gets a diffusion cut there. The units of a resistor array are linked on
their heads and beyond them, and every end of a resistor is brought out
past the link tracks on a met2 line of its net, so that no metal crosses a
resistor body except within 0.5 um of its ends, where the head's contact
meets it.

## Matched devices

Pairs are drawn in common centroid, mirrors interdigitated, and the order
inside a row is a palindrome wherever it can be: the first half of the row,
the middle, then the first half reversed. A device with an odd number of
finger pairs in a half gets a single finger at each end of its half. A
one-finger device of a matched pair (the local-amplifier and servo loads,
the servo tails, the ibias mirror, the CMFB load) is drawn as two fingers of
half its width in ABBA order, which LVS merges back into one device.

| Group | Rows | Order |
|---|---|---|
| M1 of both halves | one, 24 fingers | groups of two p n n p ..., G of the p half contacted above the row, of the n half below |
| M2, hold-reserve sinks, vclamp leg, M4 bias leg | one NMOS row on vbn | palindrome around the diode mbn |
| S1 | one row | the two dummies, then p n n p; every finger on its own island |
| S2 with its dummy | one row | dummies p n p n, then p n n p n p n p (4 fingers and a 2-finger dummy a half); every finger on its own island |
| hold-reserve switches | one row | p n n p, every finger on its own island |
| M12, M12x | one row each | p n n p ... |
| M4 with its diode | five rows of 10 to 12 fingers | palindromes, each with as many p as n fingers; the diode's odd finger in the middle of the first |
| sinks | four rows, two a side | p n n p ..., each row holding both halves; the rows that start with the n half lie right of the axis |
| local amplifier pairs | one row a half | ABBA |
| local amplifier loads | one row a half | ABBA |
| servo pairs | two rows a half | the second row the first reversed: ms1 and ms2 share a centroid across the two |
| servo loads | two rows a half | A B over B A |
| servo capacitors | three rows a half | one device |
| PMOS bias mirror | one row | palindrome around the diode |
| CMFB input pair | one row, well on tc | ABBA |

The resistors come from unit arrays of one width each, with a dummy unit at
each end. R1 and 2R1 of both halves take two arrays of 24 units of
2.85 um x 20 um, stacked with their end lines facing each other: each
array is abcbad dabcba (a 2R1 and c R1 of the p half, b and d of the n
half) and then that order reversed with each p resistor put for its n
twin, so that the n half's units and end lines are the mirror images of
the p half's and all four resistors share the array's centre as their
centroid. Each resistor has half of its units in each array, and four
nets (wa to wd) join the halves between the arrays. The sense strings of
the two halves are mirror images of each other about the two units to
vss, and the reference divider spreads its 5 bottom units and its middle
unit evenly through the 34 top units. The 24 sink degeneration units of
each half (six strings of four) are drawn the same way as R1 and 2R1:
p n n p for each pair of strings in the first half of the array, the
mirror image with the halves swapped in the second, each pair of strings
on one centroid. M4's two degeneration resistors (two units each) stand
d e e d in the middle of the bias array, on one centroid; two units each
cannot also lie at mirrored places, so the n4p end is the unit left of
the axis and the n4n end the unit right of it, and their lines to the
trunks differ by one unit pitch (3.35 um). Rc of each half is three
units; with an odd count the ends of a string lie on opposite sides of the
array, so G leaves at the bottom, towards S1 and M1, and the Cc side at
the top, beside the tabs of the Cc top plates. The X filter resistor of
each half is an array of its own beside M4, the n half's the mirror image
of the p half's.

## Floorplan of the amplifier

![sh_tia_amp](pictures/sh_tia_amp.png)

From the top:

| Items | Why there |
|---|---|
| servo loads, two rows a side | full width, out of the way of every fast node |
| Rc on the axis between the two Cc, a servo capacitor row each side | the Cc tabs and the C end of Rc meet above the plates, and G leaves Rc downwards |
| M1, S1, clock generator, delay, S2 on the axis; the servo pairs, the vclamp diode, the servo tail and the ibias mirror beside them | G joins Rc, M1 and S1 within three rows; the clock generator lies between the switches that it drives |
| M4, five rows, with the X filter arrays beside | D joins S1, S2, M4 and M12 along the axis |
| M12, the hold-reserve switches, M12x, with the local amplifiers and their loads beside | X and xs meet M12, the switches and the local amplifiers' inputs |
| NMOS mirror on vbn, PMOS mirror on vbp, the bias resistors, two servo capacitor rows each side | the bias network, below the first stage |
| sinks, two rows a side | the largest matched devices |
| sink degeneration | under the sinks, the full width of the cell |

The clock trunks (trk, its inverse, ck1, ck2, their inverses, the delay
node) run along the axis, within 6 um of it, from the clock generator to
the gate bars of S1 above it and of S2 and the hold-reserve switches
below it, and a met3 vss line on each side of them shields the trunks
outside. The shields join the vss ring sides of the rows in that band and
reach the rest of vss through straps. No other trunk enters the band
where the clocks run, or within 3 um of their ends, and the trunks of the
quiet nets (G, the Cc top plates, D, X and xs of both halves, as the
architecture's Floorplan names them, and vbn, which the drift trace below
named) keep 3 um from every clock trunk and 1 um from every trunk that has
no mirror image. In each switch row the gate bars face the clock
generator, so that no clock trunk crosses a strip, and the two gate nets
of S1 and of S2 (switch and dummy) each reach their row in one bar. The
nets at the ends of each bar are chosen in pairs (earlier trial drawings
showed that a diffusion column at an end of a bar couples less to that
clock than one between two fingers): vclamp at both ends of S2's bar, dp
at one end and dn at the other of its dummies' bar, D at one end of S1's
bar and G at the other, X at one end and xs at the other of the reserve
switches'.

The CMFB is one shelf: the input pair in its own n-well on the axis, the
tail source left of it and the NMOS load right of it.

![sh_tia_cmfb](pictures/sh_tia_cmfb.png)

The resistor network is the two arrays of R1 and 2R1 on the axis, the
sense strings left of them and the reference divider right of them.

![sh_tia_rnet](pictures/sh_tia_rnet.png)

The pictures are written by `python3 blocks/sh_tia/picture.py --width 700`
from the GDS that `make views` builds on commit 1c4037a (`make pictures`
draws the same at 1,600 pixels into `build/`).

## Packing

The figures of this section come from `make views` and
`signoff run signoff/sh_tia.toml --only drc,lvs,pex` on commit 1c4037a
(cores 2 to 7), against the same run on commit a62e1c9, the last drawing
as one column of rows.

| Cell | Outline (um) | Area (um2) | Rows and arrays | Fill | Column drawing (a62e1c9) |
|---|---|---|---|---|---|
| sh_tia_amp | 176.5 x 281.9 | 49,774 | 37,714 um2 | 75.8 % | 206.6 x 635.0 um, 131,220 um2, 26 % |
| sh_tia_rnet | 159.7 x 60.0 | 9,578 | 7,843 um2 | 81.9 % | 170.2 x 119.8 um, 20,395 um2, 37 % |
| sh_tia_cmfb | 37.1 x 8.7 | 322 | 250 um2 | 77.7 % | 17.0 x 26.7 um, 452 um2, 55 % |

`layout.py` prints each sub-cell's outline and fill as it writes it, and
a test holds every fill at 75 % or more. The rows and arrays of the
amplifier grew from 34,000 to 37,700 um2, because the rows that were split
to pack (M4, the servo pairs and loads, the local loads, the X filter,
the servo capacitors) each carry a ring and dummies of their own. The
GDS of the amplifier holds 50 cells: its own, with the 2,096 rectangles of
the routing, and the 49 row and array cells that it references (one flat
cell before). The three sub-cells pass DRC, LVS (491, 7 and 104 devices)
and extraction;
`make check-centroid` passes 24 of 24 groups and `make check-rings` 39 of
39 files.

Wiring capacitance of the quiet nodes (`make check-coupling` on the
extracted amplifier with wire resistance; the sum of every capacitor
between a net's pieces and any other node):

| Node | Column drawing, p / n (fF) | Packed, p / n (fF) |
|---|---|---|
| G (gp, gn) | 29.7 / 25.0 | 26.8 / 24.4 |
| Cc top plate (cp, cn) | 58.9 / 56.8 | 58.2 / 58.1 |
| D (dp, dn) | 149.9 / 149.9 | 165.2 / 164.5 |
| X (xp, xn) | 194.6 / 192.6 | 193.1 / 195.8 |
| xs (xsp, xsn) | 47.8 / 47.6 | 48.3 / 48.8 |

G is shorter because Rc now sends G down towards S1 and M1. D carries
15 fF more, though its trunk runs the same length from S1 to M12 along the
axis. Most of D's capacitance lies inside M4's rows, between the drain
strip and the source strip (n4p, 58.4 fF against 54.5) and the gate line
(vb4, 37.0 fF against 39.0); split into five rows, M4 puts more ring
sides beside the strips (vdd, 18.5 fF against 10.7), and in the corridor
beside the clock zone vop's trunk runs near D's (4.6 fF, none before).
These are the capacitors of dp in the same two extractions. X is
unchanged, although the sink rows start 65 um below M12 (the bias rows
between them): they are shorter, two a side. The extracted amplifier
holds 62,301 resistors and 2,512 capacitors (59,706 and 2,071 before),
the straps adding to both.

The clocks reach the quiet nodes as before except ck2, whose trunk now
runs past the five M4 rows and M12 to the hold-reserve switches: it
couples 0.748 / 0.745 fF into dp / dn (0.369 / 0.348 fF before) and
0.278 / 0.319 fF into xp / xn (0.166 / 0.199 fF). The halves still agree
within 0.05 fF for every clock and pair (35 of 35; ck2 into xp and xn
differs by 0.041 fF, the nearest to the limit), and nothing reaches vbn.

### Every row on the packed assembly

`make assembled JOBS=6` on commit 1c4037a (12:19 to 13:10 UTC on cores 2 to
7) ran every bench on the three extracted sub-cells wired by the
schematic's top netlist: capacitance alone at the three corners, and wire
resistance at tt (pedestal without mismatch samples there). Every row is
met.

| Row | Limit | Corner | Schematic | Capacitance | Wire resistance |
|---|---|---|---|---|---|
| thd_hold | at most -60 dB | tt | -85.1 | -85.52 | -85.59 |
| | | ss_125c_1v62 | -91.61 | -93.95 | |
| | | ff_m40c_1v98 | -84.27 | -85.11 | |
| settling | at most 450 ns | tt | 199.3 | 214.7 | 215.8 |
| | | ss_125c_1v62 | 250.0 | 281.8 | |
| | | ff_m40c_1v98 | 170.6 | 182.6 | |
| pm_dm | at least 55 deg | tt | 81.13 | 76.16 | 76.50 |
| | | ss_125c_1v62 | 81.68 | 76.33 | |
| | | ff_m40c_1v98 | 79.20 | 74.02 | |
| pm_cm | at least 45 deg | tt | 85.97 | 85.65 | 85.47 |
| | | ss_125c_1v62 | 86.08 | 85.83 | |
| | | ff_m40c_1v98 | 85.85 | 85.46 | |
| supply_current | at most 700 uA | tt | 325.0 | 325.7 | 326.1 |
| | | ss_125c_1v62 | 311.7 | 312.2 | |
| | | ff_m40c_1v98 | 341.3 | 342.4 | |
| hold_drift | at most 1 mV | tt | 0.0557 | 0.0545 | 0.0613 |
| | | ss_125c_1v62 | 0.0833 | 0.1024 | |
| | | ff_m40c_1v98 | 0.0288 | 0.0775 | |
| pedestal_offset | within 10 mV | tt, mean -/+ 3 sigma of 40 samples | -6.47 to 7.10 | -6.53 to 6.33 | |
| pedestal_corners | within 10 mV | tt | 0.000 | -0.0379 | -0.396 |
| | | ss_125c_1v62 | 0.000 | -0.0356 | |
| | | ff_m40c_1v98 | 0.000 | -0.0398 | |
| thd_hold_1v5 (stretch) | at most -60 dB | tt | -85.64 | -87.21 | -87.67 |
| | | ss_125c_1v62 | -87.75 | -85.02 | |
| | | ff_m40c_1v98 | -81.37 | -83.48 | |
| hold_isolation | at most 1 mV | tt | 0.043 | 0.0364 | 0.0667 |
| | | ss_125c_1v62 | 0.0765 | 0.0782 | |
| | | ff_m40c_1v98 | 0.027 | 0.0109 | |

Against the column drawing on the same sizes (`make assembled` of commit
9b49278, `doc/sh_tia.md`), hold_drift on the capacitance-only assembly rose
from 0.031 / 0.069 / 0.044 mV to 0.055 / 0.102 / 0.078 mV, within the
0.5 mV that the design keeps for drift and the 1 mV limit. Which node moved it was not traced (`make trace` would take each
group of nets out in turn); ck2's coupling into D, twice what it was,
is the first lead. The wire-resistance pedestal at tt fell from -0.949 mV
to -0.396 mV: vss now reaches the rows through many trunks and 1.5 um
straps instead of two long trunks, and the offset of its wiring is less
than half of what it was. pm_dm on the extracted sub-cells with wire
resistance, as CI runs it, reads 76.5 / 76.7 / 74.4 deg and pm_cm
85.5 / 85.7 / 85.2 deg at tt / ss_125c_1v62 / ff_m40c_1v98
(`signoff run --only spec` of the same tree), against 76.4 / 76.5 / 74.2
and 85.6 / 85.7 / 85.4 deg before.

The acceptance faults on the packed drawing (`signoff run --only faults`
of the same tree, cores 0 and 1, 1,592 s): cc_open takes pm_dm to -24.4 /
-38.5 / -19.7 deg, caught; s1_stuck_closed drifts 530.8 / 513.6 /
526.2 mV on the schematic, caught; rc_shorted keeps 60.3 / 60.0 / 58.8 deg
of pm_dm, not caught, listed; mirror_halved reads 285.7 / 332.7 /
241.2 ns of settling on the schematic (the top cell has no layout), not
caught, listed. rc_shorted's patch changed with the drawing: Rc stays in
the layout, dangling from G, and the Cc top plate joins G, its tab moved
below the plates.

### Area of the block

The three sub-cells' outlines add up to 59,674 um2. Placed about one axis
with the resistor network and the CMFB side by side under the amplifier
and 1.5 um between cells, their bounding box is about 198 um x 343 um,
68,000 um2, before the top cell's own wiring. The stretch row of the specification is 30,000 um2
for all of sh_tia; the packed sub-cells reach about 2.0 to 2.3 times that.
The architecture's Area and power budgets section prices the rest: the
devices keep their matching area until the extracted top cell's mismatch
runs show the margin for smaller sinks, degeneration, R1 and 2R1, and
M4 (its third step, 22,100 um2 of rows and arrays).

## Figures of the column drawing

The figures from here on are of the drawing as one column of rows, before
the packing of commit 1c4037a, except where a line says otherwise.

The commits named e0a2223, d5d0cca, 9ba629a, 832a49f and 8b26037 in this
section are those of the session that matched the halves (issue 17). Its
machine was shut down while its hand-in was checked, so those commits did
not land; their work was recovered as uncommitted changes and stands on
main as commits ee55169 to dd501e9, whose tree is that of 8b26037 as far as
the recovery holds (not compared file by file: 8b26037 is gone). 9ba629a
differs from main only in the order of amp_rbias (832a49f). Runs named by
those commits were made on their trees; the CI run of main that stands
beside them is named where it is used.

The sizes changed after these runs (M2 at 40 uA a side and fewer, wider
fingers; `doc/sh_tia.md`, Second-stage current from the extraction), so
every figure of this section is of the earlier sizes. On the new sizes
(commit 9b49278, `signoff run --only drc,lvs,pex` on cores 2 to 7) the
sub-cells stay clean in DRC, LVS and extraction, sh_tia_amp holds 491
devices in 131,220 um2, `make check-centroid` passes 24 of 24 groups and
`make check-coupling` 35 of 35 clock and pair couplings within 0.05 fF, with
0.001 fF into vbn.

The figures below come from the CI run of commit 9ba629a on a fresh clone,
on two cores, on 2026-12-25 (1,708 s for the whole of `.ci/run`, while
`make assembled` ran on six other cores of the machine), except where a
line names another run.

### Sign-off of the sub-cells

| Cell | DRC (KLayout and Magic) | LVS devices | Wiring capacitance | Area (um2) | Budget (um2) |
|---|---|---|---|---|---|
| sh_tia_amp | no violation | 698 (parallel ones as one) | 6,840 fF | 106,650 | about 6,300 plus the sinks' matching area |
| sh_tia_cmfb | no violation | 7 | 50 fF | 452 | 600 |
| sh_tia_rnet | no violation | 104 | 269 fF | 20,395 | 3,800 |

The budget column is the architecture's area budget for the parts in each
cell, with rings and wiring (3,500 um2 for the whole block) not shared
out. The amplifier misses its budget by far, and the resistor network by
five times. The rows and arrays of the amplifier cover 35,700 um2 between
them, a third of its bounding box: the floorplan is a single column as wide
as its widest row (the servo load, 206 um), and most of the area is empty
beside the narrow rows of the upper half. The resistor network stacks an
array 170 um wide over two narrow ones in the same way. The sinks alone take four rows of 153 um to 171 um by 11 um. The stretch row area, 30,000 um2 for all of
sh_tia, is out of reach with this floorplan, and packing narrow rows side
by side is the next step for it.

### Loops on the extracted sub-cells

loop_dm and loop_cm place the three extracted sub-cells (wire resistance
and capacitance) and break the loop between them.

| Row | Limit | Corner | Extracted | Schematic | size.py |
|---|---|---|---|---|---|
| pm_dm | at least 55 deg | tt | 75.6 | 79.7 | 81.4 |
| | | ss_125c_1v62 | 75.7 | 80.3 | 82.8 |
| | | ff_m40c_1v98 | 73.5 | 77.8 | 79.0 |
| pm_cm | at least 45 deg | tt | 85.7 | 86.0 | 88.4 |
| | | ss_125c_1v62 | 85.9 | 86.1 | 88.2 |
| | | ff_m40c_1v98 | 85.5 | 85.9 | 88.5 |

The schematic column is from the schematic run of `make assembled` on
commit 9ba629a (it reads the same to 0.1 deg as the CI run of commit
cf267f9, before the layout). The differential crossover moves from 7.39,
5.55 and 10.0 MHz on the schematic to 6.96, 5.29 and 9.33 MHz on the
extraction, and the phase margin falls by 4.1 to 4.6 deg. A lower crossover
alone would raise the margin, so the loss is phase added below the
crossover. The extraction puts 150 fF (dp and dn each) of wiring on the
first-stage outputs D and 248 fF (xp) and 247 fF (xn) on the X nodes,
which move the poles of both nodes down. These are the sums of the
capacitors between each net's pieces and other nets in the extracted
netlist (`build/signoff/sh_tia/netlists/sh_tia_amp.spice` of that CI run),
read with a scratch script of a few lines on the netlist reader of
`make cc`, not committed. On the drawing before the halves were
mirrored (CI run of commit a965d3d) D carried 178 fF and X 283 and 286 fF,
and the margin was 75.1, 75.0 and 73.0 deg; the 0.5 to 0.7 deg gained is in the
same direction as the 28 fF taken off D and the 35 to 39 fF off X. No run took
the two nodes' wiring out one at a time for pm_dm, so how the loss
divides between D and X is not measured. The CMFB loop changes by under
0.5 deg.

### Cc after extraction

`make cc` on the extracted amplifier of that run (passives nom):

| Half | MiM units | MiM model (pF) | Wiring, top to bottom (fF) | Total (pF) | sizes.json (pF) | Bottom plate to substrate (fF) | Top plate to ground (fF) |
|---|---|---|---|---|---|---|---|
| p | 4 | 1.0306 | 50.2 | 1.0808 | 1.031 | 31.6 | 6.6 |
| n | 4 | 1.0306 | 50.2 | 1.0808 | 1.031 | 24.1 | 6.8 |

The MiM part agrees with sizes.json to 0.05 %. The wiring between the plates
is close to the 42.2 fF that the same extraction adds over the four units of
the reference cell coif_mim1p, which `signoff/pending` lists as a reading
of the tool (coif:spec:mim_cap); the other 8 fF were not traced. At the high and low passives the totals are 1.219 pF and
0.952 pF a half. The plates, their tabs and their trunks are mirror
images about the axis (met3 above the rows, met4, capm and via3 each equal
to their own reflection in the drawing), so the wiring between the plates
is the same in both halves. The bottom plates (the outputs) read 31.6 and
24.1 fF to ground, but in all 113.2 fF (vop) and 113.8 fF (von): in the
row of the NMOS mirror the strip of von lies beside vclamp, 7.7 fF, where
the strip of vop lies beside vss. The top plates differ by 0.2 fF, which
was not traced.

### Matched groups

`make check-centroid` passes on all 24 matched groups, and
`make check-rings` on all three sub-cells (36 rings in the amplifier, 3 in
each of the others); `make test` runs both, so CI fails when a group
leaves its centroid or a ring opens. S2 passes since it took four fingers
and a two-finger dummy a half (size.py, commit 9c8f439): the dummies'
drains and the switches' drains of each half then share a centroid in one
row, which three fingers a side could not.

### Coupling from the clocks into the halves

`make check-coupling` sums the extracted capacitors between each clock net
and each quiet net of both halves, and fails when a clock reaches the two
nets of a pair more than 0.05 fF apart (the architecture's Floorplan) or
the clocks reach vbn with more than 1 fF in all. In the CI run of commit
9ba629a (the CI runs of commits e0a2223 and d5d0cca read the same to the
digits shown),
beside the CI run of commit a965d3d, before the halves were mirrored
(fF, p / n):

| Clock | into gp / gn | into dp / dn | into xp / xn | into xsp / xsn | into vbn |
|---|---|---|---|---|---|
| ck1, before | 0.186 / 0.296 | 0.507 / 0.424 | 0 / 0 | 0.053 / 0.053 | 0.374 |
| ck1, after | 0.108 / 0.139 | 0.108 / 0.140 | 0 / 0 | 0 / 0 | 0 |
| ck1b, before | 0.135 / 0.415 | 0.075 / 0.435 | 0 / 0 | 0.078 / 1.164 | 0.532 |
| ck1b, after | 0.097 / 0.100 | 0.006 / 0.017 | 0 / 0 | 0 / 0 | 0 |
| ck2, before | 0 / 0 | 1.444 / 0.343 | 0.137 / 0.172 | 0.193 / 0.201 | 0.031 |
| ck2, after | 0 / 0 | 0.369 / 0.348 | 0.166 / 0.199 | 0.177 / 0.204 | 0.001 |
| ck2b, before | 0 / 0 | 0.450 / 0.313 | 0 / 0 | 0.816 / 0 | 0 |
| ck2b, after | 0 / 0 | 0.234 / 0.236 | 0 / 0 | 0 / 0 | 0 |

trk, its inverse and the delay node reach none of these nets with more
than 0.004 fF before or after, and no clock reaches the Cc top plates. All
35 pairs now agree within 0.05 fF; the largest differences are 0.033 fF
(ck2 into X), 0.032 fF (ck1 into D) and 0.031 fF (ck1 into G), against
1.10 fF before.

The wiring of the two halves is equal as well. The sums of each quiet
net's capacitors to every other net, before on the capacitance-only
extraction of `make assembled` on commit a965d3d, after in the CI run of
commit 9ba629a, read with a scratch script of a few lines that sums them
with the netlist reader of `make cc` (not committed):

| Net | Before (p / n) | After (p / n) |
|---|---|---|
| G (gp / gn) | 30.3 / 28.6 | 31.8 / 30.3 |
| Cc top plate (cp / cn) | 58.2 / 59.1 | 58.3 / 59.1 |
| D (dp / dn) | 178.3 / 177.8 | 149.6 / 149.6 |
| X (xp / xn) | 282.9 / 285.6 | 248.3 / 246.6 |
| xs (xsp / xsn) | 62.0 / 60.5 | 49.7 / 49.5 |
| output (vop / von) | 105.0 / 107.4 | 113.2 / 113.8 |

(fF.) G differs by 1.5 fF,
0.14 % of Cc; its neighbours in the M1 row are the Rc array above and the
S1 row below, which are not mirror images of each other.

**Pedestal by hand against the assembly.** When the hold starts, ck1 falls
(S1 is an NMOS switch on ck1) and ck1b rises (its half-size dummy), and G
is left floating with Cc to the output, so charge put on G moves the held
output by -dQ/Cc. The differential charge on gp less gn is
((C(ck1, gn) - C(ck1, gp)) - (C(ck1b, gn) - C(ck1b, gp))) x vdd. Before,
that was -0.170 fF x vdd, which with Cc = 1.08 pF gives vop - von =
+0.283, +0.254 and +0.311 mV at tt, ss_125c_1v62 (1.62 V) and
ff_m40c_1v98 (1.98 V); the capacitance-only assembly read +0.260, +0.211
and +0.327 mV. After, with the figures above to more digits (ck1 0.1077 /
0.1390 fF, ck1b 0.0967 / 0.0998 fF), it is +0.0281 fF x vdd, or -0.047,
-0.042 and -0.052 mV. The capacitance-only assembly of commit e0a2223
read -0.032, -0.028 and -0.035 mV, and that of commit 9ba629a (table
below) -0.032, -0.028 and -0.034 mV. With
those four capacitors taken out by `make trace`
(`TRACE="G_CK1=ck1:gp,ck1:gn,ck1b:gp,ck1b:gn" TRACE_BENCH="pedestal
--samples 0"`, one run a corner, 2026-12-25, on the assembly of commit
e0a2223) the bench
reads +0.010, +0.006 and +0.018 mV, so the four capacitors account for
-0.042, -0.034 and -0.052 mV, within 20 % of the hand figures. The rest,
0.006 to 0.018 mV, comes from elsewhere and was not traced. The schematic,
being symmetric, reads about 1e-8 mV.

### Offset of the wire-resistance assembly

Before this change the wire-resistance assembly read -0.312 mV at tt, of
which about -0.57 mV was not traced (the same four capacitors taken out
left -0.572 mV). After the halves were mirrored (commit e0a2223) it read
+5.66 mV at tt, a DC offset: an operating point of that assembly at tt,
inputs at mid-supply and trk high, put vop - von at +5.69 mV. Wire resistance on a node
that carries a half's DC current is in series with that half's devices,
so a wire longer in one half than in the other is a mismatch. Copies of
the extracted netlists with the wire resistors of chosen nets set to
1 mohm, one operating point each at tt (a scratch script, not committed),
found where it was:

| Layout | Wire resistance taken out | vop - von (mV) |
|---|---|---|
| commit e0a2223 | none | +5.69 |
| | nsp, nsn (the sinks' sources) | +1.87 |
| | xp, xn | +2.77 |
| | nsp, nsn, xp, xn | -1.05 |
| | nsp, nsn, xp, xn, n4p, n4n | -0.38 |
| | vss; vdd; dp, dn; vcntl; vbn (each alone) | no change |
| sink and M4 degeneration ends mirrored | none | +1.72 |
| | xp, xn in the amplifier | +1.71 |
| | xp, xn in the resistor network | -1.19 |
| and R1, 2R1 mirrored (commit d5d0cca) | none | -0.94 |
| | every p and n pair of the amplifier | -0.88 |
| | n4p, n4n | -0.95 |
| | vip, vin, vop, von, xp, xn, vs in the resistor network | -0.94 |
| | vss of the amplifier | +0.006 |
| | vdd of the amplifier | -1.03 |
| | the bias nets of the amplifier (vbn, vcntl, vb4, vbp, vclamp, ibias, nbs, nb2, np4, vxref) | -0.93 |
| and vss, vdd on two trunks mirrored about the axis (commit 9ba629a) | none | -0.40 |
| | none, with the vss and vdd port labels on the right trunks instead | +0.34 |

The sinks' degeneration had both end lines on the left of its array, so
the line of the n half, carried to its trunk right of the axis, was about
54 um long against 33 um for the p half's; M4's degeneration had both of
its n4 ends right of the axis; and in the resistor network both X ends
of R1 and 2R1 lay on one side, with the ends on vip, vin, vop and von on
the other. The sink degeneration and R1 with 2R1 now hold the n half's
units as the mirror image of the p half's, and each n resistor starts
where its partner ends, so that every end line of the n half is the
mirror image of the p half's (tests/test_sh_tia_layout.py checks the end
lines and the common centroids). Commits d5d0cca and 9ba629a drew M4's
degeneration that way too, which moved its two resistors 7 units apart
in centroid; commit 832a49f puts them back on one centroid with their n4
ends one unit pitch apart from mirrored (the mirror case stays in the
tests as a listed miss). The figures of this section and of the next are
from commit 9ba629a, before that last change. That put the sinks' vss ends of the two halves on
opposite sides of the axis, where the amplifier had one vss trunk, left
of it: the p half's sink current crossed more of the ring to reach it,
which the vss line of the table shows. vss and vdd now have a second
trunk at the mirror image of the first, through the same ring sides. The
-0.40 mV that remains comes from where the assembly joins the amplifier to
its supplies: the vss and vdd ports are labels on the left trunks alone,
so the supply currents of the right half cross the rings to reach them.
On a scratch copy of commit 9ba629a with the two labels moved to the
right trunks (not committed), the same operating point read +0.34 mV; the
mean of the two, -0.03 mV, is what a feed that reaches both trunks alike
would give if the two effects add linearly, which was not run. How vss
and vdd reach both trunks is for the top cell's wiring. The
capacitance-only assembly read 0.0002 mV on the same operating point at
each step after commit e0a2223 (it was not run on that commit), and the
pedestal bench of `make assembled` on the wire-resistance assembly of
commit d5d0cca read -0.970 mV at tt, against -0.94 mV on the operating
point.

### Every row on the assembly

`make assembled JOBS=6`, run on commit 9ba629a from 05:46 to 07:04 UTC on
2026-12-25 on six cores, ran every bench on the three sub-cells extracted
by `signoff extract`, wired by the schematic's top netlist: capacitance
alone at the three corners, wire resistance at tt, and the schematic in
the same run (the rows from `python3 blocks/sh_tia/assembled.py table
build/assembled`). Beside it, "before" is the `make assembled` run of
commit a965d3d (2026-12-24, 21:49 UTC, its wire-resistance runs repeated
from 22:36 to 23:38 with `patience = 6`), before the halves were mirrored.
The schematic column is the run of commit 9ba629a; on commit a965d3d the
schematic differed only where S2 took four fingers and a two-finger dummy
(commit 9c8f439): by up to 2.1 dB of THD, 0.1 ns of settling, 0.001 mV of
drift and in its mismatch draws (pedestal_offset -6.30 / 6.19 mV).

| Row | Limit | Corner | Schematic | Capacitance, before | Capacitance, after | Wire resistance, before | Wire resistance, after |
|---|---|---|---|---|---|---|---|
| thd_hold | at most -60 dB | tt | -90.9 | -95.9 | -95.4 | -96.1 | -96.1 |
| | | ss_125c_1v62 | -90.7 | -87.8 | -88.1 | | |
| | | ff_m40c_1v98 | -90.2 | -92.7 | -92.2 | | |
| settling | at most 450 ns | tt | 159.8 | 173.9 | 172.6 | 179.9 | 177.7 |
| | | ss_125c_1v62 | 190.4 | 234.1 | 229.9 | | |
| | | ff_m40c_1v98 | 138.2 | 146.2 | 146.0 | | |
| pm_dm | at least 55 deg | tt | 79.7 | 74.9 | 75.3 | 75.1 | 75.6 |
| | | ss_125c_1v62 | 80.3 | 74.9 | 75.4 | | |
| | | ff_m40c_1v98 | 77.8 | 72.7 | 73.2 | | |
| pm_cm | at least 45 deg | tt | 86.0 | 85.8 | 85.8 | 85.7 | 85.7 |
| | | ss_125c_1v62 | 86.1 | 86.0 | 86.0 | | |
| | | ff_m40c_1v98 | 85.9 | 85.6 | 85.6 | | |
| supply_current | at most 700 uA | tt | 364.4 | 365.1 | 365.1 | 366.1 | 366.1 |
| | | ss_125c_1v62 | 350.9 | 351.3 | 351.3 | | |
| | | ff_m40c_1v98 | 381.1 | 382.1 | 382.1 | | |
| hold_drift | at most 1 mV | tt | 0.032 | 0.063 | 0.023 | 0.084 | 0.041 |
| | | ss_125c_1v62 | 0.055 | 0.075 | 0.049 | | |
| | | ff_m40c_1v98 | 0.016 | 0.038 | 0.027 | | |
| pedestal_offset | within 10 mV | tt, mean -/+ 3 sigma of 40 samples | -7.05 / 6.62 | -4.96 / 5.66 | -3.74 / 4.85 | not run | not run |
| pedestal_corners | within 10 mV | tt | 4.9e-9 | +0.260 | -0.032 | -0.312 | -0.429 |
| | | ss_125c_1v62 | -1.8e-8 | +0.211 | -0.028 | | |
| | | ff_m40c_1v98 | 2.0e-8 | +0.327 | -0.034 | | |
| hold_isolation (the project's own row) | at most 1 mV | tt | 0.033 | 0.020 | 0.023 | 0.065 | 0.064 |
| | | ss_125c_1v62 | 0.057 | 0.051 | 0.050 | | |
| | | ff_m40c_1v98 | 0.021 | 0.0065 | 0.0084 | | |
| thd_hold_1v5 (stretch) | at most -60 dB | tt, vdd 1.5 V | -95.0 | -95.8 | -96.6 | -93.2 | -94.2 |
| | | ss_125c_1v62, vdd 1.5 V | -82.5 | -80.0 | -80.3 | | |
| | | ff_m40c_1v98, vdd 1.5 V | -87.4 | -94.3 | -93.8 | | |

Every row is met on the assembly at every corner, with hold_drift at most
0.049 mV, under the 0.5 mV that the Floorplan leaves for the top cell's
wiring; pedestal_offset was not run with wire resistance (`make assembled`
runs that configuration without mismatch samples). The pedestal at the
corners on the capacitance-only assembly fell from +0.21 to +0.33 mV to
-0.028 to -0.034 mV, the clocks now reaching gp and gn alike (the hand
figure and the trace above). With wire resistance it reads -0.429 mV
against -0.312 mV before: the clock part is gone, and what is left is the
DC offset of the section above (-0.40 mV on the operating point, from
where the supply ports sit); before,
+0.26 mV of clock coupling and -0.57 mV that was not traced added up to
-0.31 mV. With mismatch the mean of the 40 samples is +0.55 mV and 3 sigma
4.30 mV, against +0.35 and 5.31 mV before and -0.22 and 6.83 mV on the
schematic; the resistor arrays and S2 changed their order and count, so
the samples draw other mismatch, and whether the extracted devices draw
the same mismatch as the schematic's (their names and order differ) was
not checked, so the spreads are not compared further. The loop rows here
are on the capacitance-only extraction; those that CI signs off, on wire
resistance, are in the table of the loops above and read within 0.3 deg
of them. The assembly is slower to settle than the schematic by 8 % at tt,
21 % at ss_125c_1v62 and 6 % at ff_m40c_1v98, in the same direction as the
lower crossover of the extracted loop; no run separated the two. THD stays
27 dB or more inside its limit; the 1.5 V stretch row is met at every
corner. The top cell's own wiring is in none of these figures.

### Drift on the assembly

Before the top cell exists, `make assembled` runs every bench on the three
extracted sub-cells wired by the schematic's top netlist
(`build/sh_tia/sh_tia.spice`, unchanged). On the sub-cells of commit
647b6dd the drift bench read about 1 mV at ff_m40c_1v98, against 0.015 mV
on the schematic (design review, P15). The trace below found the node.

**Runs.** On a worktree of commit 647b6dd, the sub-cells extracted with
capacitance alone (`signoff extract` on a copy of `signoff/sh_tia.toml` with
`parasitics = "c"`), one drift run at ff_m40c_1v98 for each group, with
`blocks/sh_tia/trace.py` taking the group's extracted capacitance out of
the amplifier. The commands are those that `make trace` now holds; on
2026-12-24 they ran from a shell loop that is not committed.

| Taken out of the amplifier | Capacitance taken out | drift_mv |
|---|---|---|
| nothing | | 0.995 |
| D (dp, dn) | 187 + 187 fF | 1.002 |
| G (gp, gn) | 32 + 32 fF | 0.978 |
| X (xp, xn) | 286 + 281 fF | 0.993 |
| xs (xsp, xsn) | 64 + 64 fF | 1.041 |
| Cc top plates (cp, cn) | 59 + 57 fF | 0.985 |
| Cc bottom plates, the outputs (vop, von) | 106 + 108 fF | 0.951 |
| ck1, ck1b, ck2b, trk, trkb, the delay node dl1, each alone | 3.5 to 15.9 fF | 0.962 to 1.025 |
| **ck2** | 20.9 fF | **0.059** |
| **vbn**, the NMOS mirror's gate line | 134 fF | **0.055** |
| **the one capacitor from ck2 to vbn** | 5.5 fF | **0.059** |
| ck2 to vclamp only | 1.4 fF | 0.993 |
| nsp, nsn; xfp, xfn; vcntl; vb4; vrp, vrn; smp, smn; n4p, n4n; bp, bn; vclamp | each group | 0.987 to 1.008 |

Swapping sub-cells between commit 647b6dd and commit 82bcda3 put the
drift with the amplifier: the old amplifier with the new resistor network
and CMFB drifted 0.995 mV, the new amplifier with the old resistor network
0.049 mV.

**Mechanism.** ck2 rises at the start of the hold, when S2 closes. Through
5.5 fF it lifted vbn by 10.5 mV 2 ns after the hold edge (a one-off copy of
the drift deck at ff_m40c_1v98 that printed vbn, the output common mode and
the differential output at times after the first hold edge, full scale,
input still; not committed); vbn came back within
about 20 ns. vbn biases M2 and the hold-reserve sinks, so their currents
stepped: the output common mode fell by 4.7 mV and recovered over about
40 ns, and at full scale, where the halves sit at different operating
points, part of it showed as a differential error, 0.87 mV at 10 ns, when
the drift window opens. At zero input the same kick moved the output by
0.03 mV. On the layout of this change the probe reads a vbn step of
0.7 mV and a differential change of 0.14 mV that ends within 20 ns.

**Mend.** The trunks of commit 39c2e3d (kept off the resistor bodies) had
already taken ck2's coupling into vbn to 0.03 fF: the assembly of commit
82bcda3 drifted 0.049 mV at ff_m40c_1v98. The cure was a side effect, so
the layout now keeps every clock trunk 3 um from vbn, as from D, X, xs, G
and the Cc plates, and `make check-coupling` holds the clocks' coupling
into vbn to 1 fF in all. The budget comes from the same kind of run on the
present assembly, with one capacitor added from a clock to vbn at
ff_m40c_1v98:

| Added to vbn | drift_mv |
|---|---|
| nothing | 0.038 |
| 1 fF from ck2 | 0.212 |
| 2 fF from ck2 | 0.386 |
| 2 fF from ck2b | 0.338 |
| 2 fF from ck1 | 0.346 |
| 2 fF from ck1b | 0.392 |
| 5.5 fF from ck2 | 0.992 |

The last line is also the check on the coupling figure that
`make check-coupling` and the trace read from the netlist: 5.5 fF put back
as one capacitor reproduces the drift of the 647b6dd assembly (0.992
against 0.995 mV), where half or twice the figure would read near 0.5 or
2 mV by the slope of the other lines. About 0.17 mV a femtofarad from any clock, so 1 fF in all keeps the
assembly near 0.2 mV at worst, under the 0.5 mV that leaves room for the
top cell's wiring. The extraction of commit a965d3d coupled 0.94 fF into
vbn (ck1 0.37, ck1b 0.53, ck2 0.03 fF), close to the budget: the clock
edges of ck1 and ck1b are of opposite sense, which is why that assembly
drifted 0.038 mV and not 0.16 mV, but the budget counts each as a
magnitude. Since the clock trunks run between their shields and the row
on vbn lies below the switch rows (commit 6b2f838), the clocks couple
0.001 fF into vbn.

### Acceptance faults

| Fault | Patch | Row | Figure on the extraction | Outcome |
|---|---|---|---|---|
| cc_open | Cc's bottom plate on a net of its own | pm_dm | -29.2 / -44.7 / -23.3 deg | caught |
| rc_shorted | both ends of Rc on G, Cc's top plate on G | pm_dm | 63.9 / 63.7 / 62.2 deg | not caught (listed in `signoff/pending`) |
| mirror_halved | M2 from 12 fingers to 6 | pm_dm | 69.1 / 68.4 / 67.8 deg | not caught (listed) |
| s1_stuck_closed | S1's gate on vdd (its gate bars then face up, where the vdd trunk reaches them) | hold_drift (schematic) | 527 / 507 / 522 mV | caught |

The corners are tt, ss_125c_1v62 and ff_m40c_1v98, and the figures are
from the fault runs of signoff in the CI run of commit 9ba629a. The
extracted margins with the faults move with the margin of the intact
block (0.4 to 0.5 deg above the CI run of commit a965d3d). In the CI
run of commit f832e98 rc_shorted
counted as caught, but its patched layout
shorted G to the output: the trunk of G stretched the whole met4 tab of the
Cc top plate over the bottom plate's contact column, and the bench found
no crossover at all. The tab's terminal now holds only its foot below the
plate, a test covers it, and DRC and LVS of each patched layout against its
patched schematic pass (`signoff run signoff/sh_tia.toml --only drc,lvs` on
a patched copy of commit 9ba629a for each of the four faults, 2026-12-25;
the fault runs of signoff do not run LVS).
