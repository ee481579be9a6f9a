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

Every sub-cell is a column of rows. A row holds the fingers of one or a few
devices in one diffusion strip, inside a guard ring of its own: a p+ ring on
vss around NMOS rows and resistor arrays, and an n+ ring in an n-well around
PMOS rows, on vdd or, for the CMFB input pair, on its tail node tc. Rows
are placed 2 um apart, top to bottom, each centred on x = 0. That line is
the axis of symmetry between the two halves of the block: the p half of
every matched pair lies mirrored or interleaved with the n half about it.

Inside a row the metal is met1 and met2. Each diffusion net has a met2 strip
along the row, each gate net a met2 line over its gate bars, and the ring is
met1. Between rows every net has one vertical met3 trunk. Strips, gate lines
and ring sides are carried along their own metal to the trunk, and a via
stack joins them there. The units of a resistor array are linked on
their heads and beyond them, and every end of a resistor is brought out
past the link tracks on a met2 line of its net, so that no metal crosses a
resistor body except within 0.5 um of its ends, where the head's contact
meets it; the trunks of the amplifier keep off the bodies as well. Cc uses
met3 and met4 only, and
no other net's met3 comes within 1.4 um of it (capm.11, capm.2b). The ports
are labelled on their trunks in the order of the schematic's subcircuit.

Each end of a row has a dummy finger on a diffusion island of its own, with
gate, source, drain and body on the body net, so that LVS drops it as a
shorted device. A row whose neighbouring fingers meet on different nets
gets a diffusion cut there.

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
| M1 of both halves | one, 40 fingers | groups of two p n n p ..., G of the p half contacted above the row, of the n half below |
| M2, hold-reserve sinks, vclamp leg, M4 bias leg | one NMOS row on vbn | palindrome around the diode mbn |
| S1, S2 | one row each | ABBA of single fingers, each half-size dummy beside its own G (S1) or D (S2) |
| hold-reserve switches | one row | ABBA of single fingers |
| M12, M12x | one row each | p n n p ... |
| M4 with its diode | three rows | palindromes; the diode's odd finger in the middle of the first |
| sinks | four rows | p n n p ..., alternate rows starting with the other half |
| local amplifier pairs | one row a half | ABBA |
| servo pairs | one row a half | palindrome: ms2 in the middle, ms1 single fingers at the ends |
| servo capacitors | four rows | one half a row |
| PMOS bias mirror | one row | palindrome around the diode |
| CMFB input pair | one row, well on tc | ABBA |

The resistors come from unit arrays of one width each, with a dummy unit at
each end. R1 and 2R1 of both halves share one array of 48 units of
2.85 um x 20 um, in the order abcbad repeated and then mirrored (a and b
2R1, c and d R1, of the p and n halves). The sense strings of the two halves
are mirror images of each other about the two units to vss, and the
reference divider spreads its 5 bottom units and its middle unit evenly
through the 34 top units. The 24 sink units of each half are interleaved
with the other half's and mirrored about the middle of their array.

## Floorplan of the amplifier

From the top:

| Rows | Why there |
|---|---|
| Cc of the p half (left) and of the n half (right), mirror images about the axis | the top plate (through Rc to G) is met4 and the bottom plate, the output, is met3; nothing else runs above them |
| Rc | short runs from Rc to G and to the top plate |
| M1, then S1 | G joins Rc, M1 and S1 within three rows, so that its trunks are short |
| NMOS mirror on vbn | M2 shares its output with M1 |
| S2, vclamp diode | S2 clamps D to vclamp |
| clock generator | below the switches it drives; G and the Cc top plate are above it |
| hold-reserve switches, M12x, M12, M4 | the first stage, around D and X |
| bias and load resistors, local amplifiers, PMOS bias mirror | |
| servo pairs, loads and capacitors, the X filter resistors | the slow loop, away from the fast nodes |
| sinks, their degeneration, the ibias mirror | the largest matched devices at the bottom |

Every clock trunk (trk, its inverse, ck1, ck2, their inverses, the delay
node) keeps 3 um from the trunks of the quiet nets wherever their spans
overlap, where a trunk's rule is otherwise 0.3 um, so that a clock edge
reaches them only through the switches themselves. The quiet nets are G,
the Cc top plates, D, X and xs of both halves (the architecture's
Floorplan) and vbn, the gate line of the NMOS mirror, which the drift
trace below named. Inside the rows the clock gate lines still run beside
other strips; the architecture's wish that the halves see each clock
within 0.05 fF is not met yet (issue 17).

The CMFB is three rows: the tail source, the input pair in its own n-well,
and the NMOS load. The resistor network is three arrays: R1 and 2R1 at the
top, the reference divider, and the sense strings.

## Figures

The figures below come from the CI run of commit f8dcb30 on a fresh clone,
on two cores, on 2026-12-24 (1,568 s for the whole of `.ci/run`), except
where a line names another run.

### Sign-off of the sub-cells

| Cell | DRC (KLayout and Magic) | LVS devices | Wiring capacitance | Area (um2) | Budget (um2) |
|---|---|---|---|---|---|
| sh_tia_amp | no violation | 692 (parallel ones as one) | 6,630 fF | 108,110 | about 6,300 plus the sinks' matching area |
| sh_tia_cmfb | no violation | 7 | 49 fF | 452 | 600 |
| sh_tia_rnet | no violation | 104 | 270 fF | 20,395 | 3,800 |

The budget column is the architecture's area budget for the parts in each
cell, with rings and wiring (3,500 um2 for the whole block) not shared
out. The amplifier misses its budget by far, and the resistor network by
five times. The amplifier grew by 3,055 um2 and the resistor network by
897 um2 when the resistor ends were brought out past their link tracks and
the trunks kept off the resistor bodies. The rows and arrays of the amplifier cover 35,700 um2 between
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
| pm_dm | at least 55 deg | tt | 75.1 | 79.7 | 81.4 |
| | | ss_125c_1v62 | 75.0 | 80.3 | 82.8 |
| | | ff_m40c_1v98 | 73.0 | 77.8 | 79.0 |
| pm_cm | at least 45 deg | tt | 85.7 | 86.0 | 88.4 |
| | | ss_125c_1v62 | 85.9 | 86.1 | 88.2 |
| | | ff_m40c_1v98 | 85.5 | 85.9 | 88.5 |

The schematic column is from the CI run of commit cf267f9, before the
layout. The differential crossover moves from 7.38, 5.54 and 10.0 MHz on
the schematic to 6.95, 5.29 and 9.32 MHz on the extraction, and the phase
margin falls by 4.6 to 5.3 deg. A lower crossover alone would raise the
margin, so the loss is phase added below the crossover. The extraction puts
182 fF (dp) and 181 fF (dn) of wiring on the first-stage outputs D, whose
trunks run through the S1, S2, M12 and M4 rows, and 283 fF (xp) and 286 fF
(xn) on the X nodes, which move the poles of both nodes down. These are the sums of the capacitors on each net's pieces in the
extracted netlist (`build/signoff/sh_tia/netlists/sh_tia_amp.spice`), read
by a one-off script that is not committed; no run took the two nodes'
wiring out one at a time. The
CMFB loop changes by under 0.5 deg.

### Cc after extraction

`make cc` on the extracted amplifier of that run (passives nom):

| Half | MiM units | MiM model (pF) | Wiring, top to bottom (fF) | Total (pF) | sizes.json (pF) | Bottom plate to substrate (fF) | Top plate to ground (fF) |
|---|---|---|---|---|---|---|---|
| p | 4 | 1.0306 | 50.2 | 1.0808 | 1.031 | 21.1 | 6.6 |
| n | 4 | 1.0306 | 50.2 | 1.0808 | 1.031 | 19.8 | 6.8 |

The MiM part agrees with sizes.json to 0.05 %. The wiring between the plates
is close to the 42.2 fF that the same extraction adds over the four units of
the reference cell coif_mim1p, which `signoff/pending` lists as a reading
of the tool (coif:spec:mim_cap); the other 8 fF were not traced. At the high and low passives the totals are 1.219 pF and
0.952 pF a half. Since the two halves of Cc were drawn as mirror images
(commit 39c2e3d) the wiring between the plates is the same in both; the
bottom plates (the outputs) still differ by 1.3 fF between the halves and
the top plates by 0.2 fF, and where that sits was not traced.

### Matched groups

`make check-centroid` passes on 23 of the 24 matched groups. S2 fails: its
drain net D carries S2 and its half-size dummy, three fingers of equal
width a side, and three fingers a side cannot share a centroid in one row
(dp at -638 nm, dn at 265 nm from the axis). `make check-rings` passes on
all three sub-cells (36 rings in the amplifier, 3 in each of the others).
These two were run on the fresh clone of that CI run after it ended.

### Coupling from the clocks into G

The extraction couples ck1 to gp by 0.19 fF and to gn by 0.28 fF, and ck1b
to gp by 0.14 fF and to gn by 0.40 fF (sums of the coupling capacitors
between the nets' pieces, read by a one-off script that is not committed).
The difference between the halves, about 0.26 fF on ck1b, reaches the held
output as a differential pedestal of about 0.26 fF x 1.8 V / 1.08 pF, near
0.44 mV. The pedestal rows run on the schematic until the top cell is
drawn, so this has not been simulated.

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
top cell's wiring. The extraction of this change couples 0.94 fF into vbn
(ck1 0.37, ck1b 0.53, ck2 0.03 fF), close to the budget: the clock edges
of ck1 and ck1b are of opposite sense, which is why the assembly drifts
0.038 mV and not 0.16 mV, but the budget counts each as a magnitude.

### Acceptance faults

| Fault | Patch | Row | Figure on the extraction | Outcome |
|---|---|---|---|---|
| cc_open | Cc's bottom plate on a net of its own | pm_dm | -28.1 / -43.3 / -22.5 deg | caught |
| rc_shorted | both ends of Rc on G, Cc's top plate on G | pm_dm | 63.5 / 63.2 / 61.9 deg | not caught (listed in `signoff/pending`) |
| mirror_halved | M2 from 12 fingers to 6 | pm_dm | 68.5 / 67.7 / 67.2 deg | not caught (listed) |
| s1_stuck_closed | S1's gate on vdd | hold_drift (schematic) | 528 / 513 / 524 mV | caught |

The corners are tt, ss_125c_1v62 and ff_m40c_1v98, and the figures are
from the fault runs of signoff. In the CI run of commit f832e98 rc_shorted
counted as caught, but its patched layout
shorted G to the output: the trunk of G stretched the whole met4 tab of the
Cc top plate over the bottom plate's contact column, and the bench found
no crossover at all. The tab's terminal now holds only its foot below the
plate, a test covers it, and LVS of each patched layout against its patched
schematic passes (run by hand on patched copies; the fault runs of signoff
do not run LVS).
