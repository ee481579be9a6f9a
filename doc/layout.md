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

The figures below come from the CI run of commit a965d3d on a fresh clone,
on two cores, on 2026-12-24 (1,950 s for the whole of `.ci/run`), except
where a line names another run. The drawing has not changed since commit
b7491b6 (clock trunks 3 um from the quiet nets).

### Sign-off of the sub-cells

| Cell | DRC (KLayout and Magic) | LVS devices | Wiring capacitance | Area (um2) | Budget (um2) |
|---|---|---|---|---|---|
| sh_tia_amp | no violation | 692 (parallel ones as one) | 6,620 fF | 108,110 | about 6,300 plus the sinks' matching area |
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
the schematic to 6.95, 5.30 and 9.32 MHz on the extraction, and the phase
margin falls by 4.6 to 5.3 deg. A lower crossover alone would raise the
margin, so the loss is phase added below the crossover. The extraction puts
178 fF (dp and dn each) of wiring on the first-stage outputs D, whose
trunks run through the S1, S2, M12 and M4 rows, and 283 fF (xp) and 286 fF
(xn) on the X nodes, which move the poles of both nodes down. These are the
sums of the capacitors between each net's pieces and other nets in the
extracted netlist (`build/signoff/sh_tia/netlists/sh_tia_amp.spice` of
that CI run), read with the netlist reader of `make cc` from a few lines of
Python typed at a prompt, not committed. No run took the two nodes' wiring
out one at a time for pm_dm, so how the 5 deg divides between D and X is
not measured. The CMFB loop changes by under 0.5 deg.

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
S2 is listed in `signoff/pending` (layout:centroid:amp_s2), and since
commit 7c7fc19 `make test` runs both checks, so that CI fails when any
other group leaves its centroid or a ring opens; S2 counts as a listed
miss until issue 17 gives it an even finger count a side.

### Coupling from the clocks into the halves

`make check-coupling` sums the extracted capacitors between each clock net
and each quiet net of both halves. In the CI run of commit a965d3d, and
alike on the capacitance-only extraction of `make assembled`:

| Clock | into gp / gn | into dp / dn | into xsp / xsn | into vbn |
|---|---|---|---|---|
| ck1 | 0.19 / 0.30 | 0.51 / 0.42 | 0.05 / 0.05 | 0.37 |
| ck1b | 0.14 / 0.42 | 0.07 / 0.44 | 0.08 / 1.16 | 0.53 |
| ck2 | 0 / 0 | 1.44 / 0.34 | 0.19 / 0.20 | 0.03 |
| ck2b | 0 / 0 | 0.45 / 0.31 | 0.82 / 0.00 | 0 |

(fF; nothing couples into the Cc top plates, and under 0.2 fF into X). The
architecture's Floorplan asks the two halves to see each clock within
0.05 fF; the differences reach 1.1 fF, so that aim is not met and stands
in `signoff/pending` (layout:sh_tia_amp:clock_halves) for issue 17.

**Pedestal by hand against the assembly.** When the hold starts, ck1 falls
(S1 is an NMOS switch on ck1) and ck1b rises (its half-size dummy), and G
is left floating with Cc to the output, so charge put on G moves the held
output by -dQ/Cc. From the couplings above (more digits: ck1 0.186 /
0.296 fF, ck1b 0.135 / 0.415 fF into gp / gn), the differential charge on
gp less gn is ((0.296 - 0.186) - (0.415 - 0.135)) fF x vdd = -0.170 fF x
vdd, which with Cc = 1.08 pF gives vop - von = +0.283, +0.254 and
+0.311 mV at tt, ss_125c_1v62 (1.62 V) and ff_m40c_1v98 (1.98 V). The
pedestal_corners bench on the capacitance-only assembly of `make assembled`
reads +0.260, +0.211 and +0.327 mV (table below), within 17 % of the hand
figures; taking the two edges in the same sense would give 0.65 mV at tt.
The second check is a run: the same bench with only those four capacitors
(ck1 and ck1b into gp and gn) taken out of the amplifier by `make trace`
(`TRACE="G_CK1_CORNER=ck1:gp,ck1:gn,ck1b:gp,ck1b:gn"
TRACE_BENCH="pedestal --samples 0"`, one run a corner, 2026-12-24, on the
assembly that `make assembled` built from commit a965d3d) reads
-0.0012, +0.0059 and -0.0019 mV at tt, ss_125c_1v62 and ff_m40c_1v98. On
the capacitance-only assembly the pedestal is that unequal coupling of ck1
and ck1b into G. The schematic, being symmetric, reads about 1e-8 mV.

With wire resistance the bench reads -0.312 mV at tt, and with the same
four capacitors taken out of the wire-resistance netlist (trace.py on
`build/assembled/rc/sh_tia_amp.spice`, signoff sim of pedestal at tt, the
same day) it reads -0.572 mV: the coupling into G adds the same +0.26 mV
there, and some other source of about -0.57 mV comes with the wire
resistance. It was not traced; unequal delay of the clock edges to the two
halves' switches through resistive trunks is one candidate, not tested.

### Every row on the assembly

`make assembled`, run on commit a965d3d from 21:49 UTC on
2026-12-24 (`JOBS=6`, on six cores), ran every bench on the three sub-cells
extracted by `signoff extract`, wired by the schematic's top netlist:
capacitance alone at the three corners, wire resistance at tt, and the
schematic in the same run. Its two wire-resistance thd runs were stopped
by signoff's 20-minute ngspice time-out, so the make ended in an error;
commit 7a30d07 gives the wire-resistance configuration `patience = 6`, and
its runs were repeated with that configuration by `signoff sim -j 6
build/assembled/rc.toml` (the make's own command) from 22:36 to 23:38 the
same day, the thd runs taking 60 minutes each on one core. The table
(`python3 blocks/sh_tia/assembled.py table build/assembled`), with the
limits of the specification:

| Row | Limit | Corner | Schematic | Assembly, capacitance | Assembly, wire resistance |
|---|---|---|---|---|---|
| thd_hold | at most -60 dB | tt | -93.0 | -95.9 | -96.1 |
| | | ss_125c_1v62 | -90.7 | -87.8 | |
| | | ff_m40c_1v98 | -88.3 | -92.7 | |
| settling | at most 450 ns | tt | 159.7 | 173.9 | 179.9 |
| | | ss_125c_1v62 | 190.4 | 234.1 | |
| | | ff_m40c_1v98 | 138.1 | 146.2 | |
| pm_dm | at least 55 deg | tt | 79.7 | 74.9 | 75.1 |
| | | ss_125c_1v62 | 80.3 | 74.9 | |
| | | ff_m40c_1v98 | 77.8 | 72.7 | |
| pm_cm | at least 45 deg | tt | 86.0 | 85.8 | 85.7 |
| | | ss_125c_1v62 | 86.1 | 86.0 | |
| | | ff_m40c_1v98 | 85.9 | 85.6 | |
| supply_current | at most 700 uA | tt | 364.4 | 365.1 | 366.1 |
| | | ss_125c_1v62 | 350.9 | 351.3 | |
| | | ff_m40c_1v98 | 381.1 | 382.1 | |
| hold_drift | at most 1 mV | tt | 0.031 | 0.063 | 0.084 |
| | | ss_125c_1v62 | 0.056 | 0.075 | |
| | | ff_m40c_1v98 | 0.015 | 0.038 | |
| pedestal_offset | within 10 mV | tt, mean -/+ 3 sigma of 40 samples | -6.30 / 6.19 | -4.96 / 5.66 | not run |
| pedestal_corners | within 10 mV | tt | 1.2e-8 | 0.260 | -0.312 |
| | | ss_125c_1v62 | 1.1e-8 | 0.211 | |
| | | ff_m40c_1v98 | 1.0e-8 | 0.327 | |
| hold_isolation (the project's own row) | at most 1 mV | tt | 0.033 | 0.020 | 0.065 |
| | | ss_125c_1v62 | 0.057 | 0.051 | |
| | | ff_m40c_1v98 | 0.021 | 0.0065 | |
| thd_hold_1v5 (stretch) | at most -60 dB | tt, vdd 1.5 V | -95.3 | -95.8 | -93.2 |
| | | ss_125c_1v62, vdd 1.5 V | -82.4 | -80.0 | |
| | | ff_m40c_1v98, vdd 1.5 V | -87.9 | -94.3 | |

Every row is met on the assembly at every corner that ran; pedestal_offset
was not run with wire resistance (`make assembled` runs that configuration
without mismatch samples). The loop rows
here are on the capacitance-only extraction; those that CI signs off, on
wire resistance, are in the table of the loops above and read the same
within 0.3 deg. The assembly is slower to settle by 9 % at tt, 23 % at
ss_125c_1v62 and 6 % at ff_m40c_1v98, in the same direction as the lower
crossover of the extracted loop (the loops above); no run separated the
two. Its hold_drift is 1.3 to 2.5 times the schematic's, and at most
0.075 mV, under the 0.5 mV that the
Floorplan leaves for the top cell's wiring. The pedestal at the corners is
the coupling of the clocks into G (above). With mismatch, the mean of the
40 samples moves from -0.05 to +0.35 mV, near that corner pedestal, and
3 sigma from 6.24 to 5.31 mV; whether the extracted devices draw the same
mismatch as the schematic's (their names and order differ) was not
checked, so the two spreads are not compared further. THD moves both ways, by up to 4.4 dB, and
stays 27 dB or more inside its limit; the 1.5 V stretch row is met at
every corner. The top cell's own wiring is in none of these figures.

The same layout gave the same figures, to the digits shown, in an earlier
`make assembled` run of commit a965d3d on 2026-12-24 that was cut off
before its wire-resistance thd runs ended.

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
| cc_open | Cc's bottom plate on a net of its own | pm_dm | -28.5 / -43.7 / -22.8 deg | caught |
| rc_shorted | both ends of Rc on G, Cc's top plate on G | pm_dm | 63.5 / 63.2 / 61.9 deg | not caught (listed in `signoff/pending`) |
| mirror_halved | M2 from 12 fingers to 6 | pm_dm | 68.6 / 67.8 / 67.3 deg | not caught (listed) |
| s1_stuck_closed | S1's gate on vdd | hold_drift (schematic) | 528 / 513 / 524 mV | caught |

The corners are tt, ss_125c_1v62 and ff_m40c_1v98, and the figures are
from the fault runs of signoff in the CI run of commit a965d3d. In the CI
run of commit f832e98 rc_shorted
counted as caught, but its patched layout
shorted G to the output: the trunk of G stretched the whole met4 tab of the
Cc top plate over the bottom plate's contact column, and the bench found
no crossover at all. The tab's terminal now holds only its foot below the
plate, a test covers it, and LVS of each patched layout against its patched
schematic passes (run by hand on patched copies; the fault runs of signoff
do not run LVS).
