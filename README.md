# coif

coif draws analog layout for the SKY130 1.8 V devices with gdstk. Every
cell it draws writes three views: the GDS, a SPICE netlist written from the
cell's device list (never from the geometry), and a pin list. The library
starts with the matched primitives that the low-voltage sample-and-hold
needs: MOS rows with shared diffusion, guard rings, a common-centroid
differential pair and an interdigitated current mirror.

## Quick start

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | builds every view from source: the coif cells into `build/coif/` (GDS, SPICE, pins), the sh_tia schematic netlists into `build/sh_tia/` and the sh_tia sub-cell layouts into `build/sh_tia/layout/` |
| `make test` | builds, runs pytest, then `signoff run` on every configuration in `signoff/`, then `make check-coupling`, `make check-centroid` and `make check-rings` |

The sample-and-hold sh_tia has its own commands, described in
`doc/sh_tia.md` (circuit and sizing) and `doc/layout.md` (floorplan):

| Command | What it does |
|---|---|
| `make sizes` | sweeps the kit with ngspice, sizes sh_tia from the thesis equations, prints every size and prediction, and writes `blocks/sh_tia/sizes.json` and its schematic netlists |
| `make op` | runs the operating-point deck `benches/sh_tia/op.sp` at the corners and crossings |
| `make benches` | runs every sh_tia bench on the schematic at the three corners with `signoff sim` and prints each figure (about 30 core-minutes) |
| `make full` | the long runs: THD from 256 held samples, and the pedestal row on 200 mismatch samples |
| `make pictures` | renders the three sh_tia sub-cell layouts to PNG files in `build/sh_tia/pictures/` with KLayout and the kit's layer colours |
| `make cc` | reads Cc of each half from the extracted amplifier that `signoff run signoff/sh_tia.toml` left in `build/signoff/` |
| `make check-coupling` | prints the coupling from each clock net into both halves' G, Cc top plate, D, X and xs in the amplifier that `signoff run signoff/sh_tia.toml` extracted, then the wiring capacitance of each of those nets, and fails when a clock couples into the two halves of a pair more than 0.05 fF apart (unless `signoff/pending` lists layout:sh_tia_amp:clock_halves) or when the clocks couple more than 1 fF into vbn; `make test` runs it |
| `make assembled` | every sh_tia bench on the three extracted sub-cells wired by the schematic's top netlist: capacitance alone at the three corners, wire resistance at tt, each row beside the schematic (`JOBS=N` sets the cores of each run; a few core-hours, the wire-resistance thd run alone over an hour); outside CI |
| `python3 blocks/sh_tia/trace.py IN OUT NET ...` | writes a copy of an extracted netlist without the capacitors on the named nets (`A:B`: only those between A and B), for tracing a figure to a node |
| `signoff run signoff/sh_tia.toml` | the sign-off of sh_tia; `make test` runs it |

`make` installs the Python packages it imports (gdstk, numpy and klayout) with pip
when they are missing. `make test` also needs these tools on PATH, and
stops with the names of any that are missing:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification benches |
| ngspice, Magic, Netgen, KLayout | called by `signoff`; ngspice also by the sh_tia sizing and its tests |
| `$PDK_ROOT/sky130A` | the kit: rule decks, Magic technology and ngspice models |

`signoff run` ends with one verdict line. Only a last line of `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason, and `SIGNOFF FAIL` means that something
failed that is not listed there. CI (`.ci/run`) installs the Python packages,
runs `make test` (which signs off `signoff/coif.toml` and
`signoff/sh_tia.toml`) and prints `signoff/pending`.

## Using coif in your own project

coif is a Python package. From another folder, either install it from the
repository's root with `pip install -e .` (pip fetches setuptools and wheel
to build it), or put the repository's root on `PYTHONPATH`:

```
PYTHONPATH=/path/to/coif python3 my_cells.py
```

Every size is an integer in nm. An integral float (`2e3`) or a numpy
integer is converted exactly, and any other value (`2000.5`, `"2000"`)
raises `ValueError` with the argument's name. Counts (`nf`, `ratio`,
`columns`) follow the same rule. Cell, pin and net names must be SPICE
names (letters, digits and `_`), a cell takes each pin name once, and two
different cells of one name cannot be written to one folder in one run. A
size under a rule floor raises `ValueError` with the rule's name, and the
floors live in `coif/tech.py` under those names.

## Drawing a cell

A `Cell` holds rectangles on named layers, a device list and pins. All
coordinates are integers in nm on the 5 nm manufacturing grid, so that
geometry compares exactly.

```python
from coif.cell import Cell
from coif.devices import Finger, mos_row, strips
from coif.primitives.rings import guard_ring

cell = Cell("my_nfet")
fingers = [Finger("m", "g", "n") for _ in range(4)]
row = mos_row(cell, "nfet", 2000, 500, fingers, ["s", "d", "s", "d", "s"], "b",
              sources={"m": "s"})
wires = strips(cell, row, ["d", "s"])
ring = guard_ring(cell, row.extent, "p", "b")
cell.pin("d", "inout", "met2", wires["d"])
cell.pin("g", "input", "met1", row.bars[("n", "g")][0])
cell.pin("s", "inout", "met2", wires["s"])
cell.pin("b", "inout", "met1", ring.sides["bottom"])
cell.write("build/mine")     # my_nfet.gds, my_nfet.spice, my_nfet.pins
```

A cell placed into another with `Cell.place` (or `route.Placed`) stays a
cell of its own in the GDS, referenced where it is placed; its shapes are
also copied into the parent's list, which the routers and checks read. Two
different cells of one name in one hierarchy are refused.

`mos_row` draws one row of fingers on a continuous diffusion. You give the
gate net and the side of its gate bar (`n` above the row, `s` below,
`both` for a contact at each end) for each finger, and the net of each of the n + 1 diffusion columns. Fingers
of one gate net on one side are joined by a contacted poly bar; fingers of
other nets keep a short stub on that side, so two bars on one side must not
overlap. Each finger becomes one kit device of width W and length L in the
netlist. `strips` runs one met2 strip across the row for each net you name
and drops a via on every diffusion column of that net. `tap` draws a
contacted p+ or n+ tap of any size, which the guard rings are built from.

Rule values live in `coif/tech.py` under the names that the kit's Magic
technology and KLayout deck print (for example `poly.2` or `licon.11`).

### Wiring helpers

| Helper | What it draws |
|---|---|
| `devices.strips(cell, row, nets)` | met2 strips over the row, with via1 on each diffusion column of the strip's net; with `beside={"n": [...], "s": [...]}` the strips run beside the row in the room that `mos_row(..., room={"n": nm, "s": nm})` left, and each column reaches its strip on met1 |
| `devices.strips_fit(kind, w, l, count)` | whether count strips fit over a row of width w |
| `devices.via1(cell, x, y)` | a via1 with its met1 and met2 pads |
| `primitives.common.bars_to_ring` | met1 from every gate bar of one net to the ring side it faces |
| `primitives.common.strip_to_ring` | a met2 strip carried over both vertical ring sides, with a via on each |
| `primitives.common.bar_to_strip` | a gate bar joined to a met2 strip by a via and a met2 run |

Two gate bars of one side must keep poly.2, npc.2, li.3 and met1.2 apart,
and `mos_row` refuses fingers whose bars would not (for example gate nets
a, b, a on one side at L = 150 nm); give one net the other side or a longer
L.

### Rows and routes for a block

Block layout uses two more pieces. `primitives.row.device_row(name, kind,
w, l, units, body, sources)` draws fingers of several devices in one row,
left to right, each a `Unit(device, left net, gate, right net, side)`.
Neighbours share their diffusion where their nets meet and get a diffusion
cut where they do not (`mos_row` takes a pair `(left, right)` in `diffs` for
a cut). Each end gets a dummy on an island of its own with every terminal on
the body, so that LVS drops it. The row sits in a ring whose contacts keep
400 nm apart instead of 170 nm, which cuts the contacts by 40 % and keeps a
block's extracted netlist smaller. It returns `Terminal`s: the met2 strip of each
diffusion net, a met2 line over the gate bars of each gate net, and the ring
sides, each marked where it may be stretched along its own metal.

`route.py` joins pins of placed cells with straight runs:

| Function | What it draws |
|---|---|
| `Placed(parent, child, dx, dy, prefix, nets)` | places a child and finds its pins (`pin(name)`) and terminals by the parent's nets |
| `via_stack(cell, x, y, low, high)` | cuts and pads from metal low up to metal high |
| `run(cell, layer, start, end, width)` | a horizontal or vertical run |
| `connect(cell, (placed, pin), (placed, pin), layer, width)` | one straight run on layer between two pins of one net that share an x or y span, with a via stack at each end |

`run` refuses a run of no length, and a width that is not positive, is off
the 5 nm grid or is under the layer's least width (`met1.1` to `met4.1`).
`Placed` refuses an offset off the grid. Each error names the argument, the
points or the rule.

`connect` also refuses a pin joined to itself, two pins that map to
different nets of the parent, and a run or via pad that would touch metal
of another net or of no net. Nets are found from the pins and terminals of
everything placed with `Placed`, followed through li, met1 to met4 and the
cuts between them (a via3 on a MiM top plate lands on capm). The message
names both pins, the layer and the other net, and a refused `connect`
draws nothing. A run onto a pin that does not exist raises `RouteError`
with the pins the cell has.

There is no general autorouter: `blocks/sh_tia/layout.py` joins each group
of a net's terminals that one x reaches by a vertical met3 trunk, and the
trunks of a net by horizontal met4 straps, with `via_stack` and its own
rectangles, so the net check of `connect` does not cover them; LVS does.

### Narrow devices

Every MOS primitive draws down to the kit's least W of 0.42 um. Where the
terminal strips do not fit over the diffusion (two strips need W of at
least 1.31 um, three 1.65 um), the primitive leaves room between the
diffusion and the gate bars and runs the strips there:

| Primitive | Narrowest W | Strips beside a narrow row |
|---|---|---|
| `mos_in_ring` | 0.42 um | d above, s below |
| `pair` | 0.42 um | da above, s and db below |
| `mirror` | 0.42 um | the rail and ref above (ref outermost), out below |
| `switch` | 0.42 um | in above, hold below |
| `resistor_array` | 0.35 um (the kit's narrowest res_high_po), l at least 0.51 um | links on met2 tracks on the heads, and past the heads when more are needed than fit there; no metal crosses a body |

`mirror(..., kind="pfet")` draws a PMOS mirror in an n-well ring, with ports
ref, out and vdd.

### Signing off a cell of your own

Write the cell's views with `cell.write("build/mine")`, then give signoff a
small configuration that includes the library's limits and names the cell:

```toml
include = "signoff/coif.limits.toml"
name = "mine"

[library]
cells = ["my_nfet"]
layout = "build/mine/{cell}.gds"
schematic = "build/mine/{cell}.spice"
```

`signoff run mine.toml --only drc,lvs,pex` runs DRC (KLayout and Magic), LVS
and extraction on it. The rows of the included limits need their benches,
so leave them out with `--only` while the cell has none.

## Primitives

| Primitive | Function | Structure |
|---|---|---|
| Guard ring | `primitives.rings.guard_ring` | closed ring of p+ tap (substrate) or n+ tap in an n-well that covers the ring and all it encloses, with one contact across the ring all the way round, on li and met1 |
| Differential pair | `primitives.pair.pair` | ABBA order in groups of two fingers that share a drain, so that every group boundary is the common source; a dummy finger at each end, with its gate on the ring and both sides on the source |
| Current mirror | `primitives.mirror.mirror` | 1:N with N even; each reference group of two fingers sits in the middle of N output groups, the block repeated; dummies at both ends; sources on the ring |
| Single device | `primitives.mos.mos_in_ring` | a multi-finger nfet or pfet in its own ring |
| Unit-resistor array | `primitives.resistors.resistor_array` | identical upright res_high_po units in a row in the order you give (for example `babbab`), a dummy unit at each end strapped to the ring; each resistor runs in series through its units on met2 tracks at the heads, from port NAMEp to NAMEn, and no metal crosses a body |
| MiM capacitor | `primitives.mim.mim_array` | columns x rows identical cap_mim_m3_1 units on one met3 bottom plate under one met4 top plate; the bottom plate is brought up to a met4 strip at the right |
| Switch with half-size dummy | `primitives.switch.switch` | NMOS switch of two fingers between in and hold, and a dummy of one finger of the same size (exactly half the width) with both sides on hold and its gate on clkb |

### Ends of a resistor array

Every free end of a `resistor_array` is brought past the link tracks, so
that a run can leave it sideways without meeting a link. By default each
end is a port of its own (NAMEp at the first unit, NAMEn at the last), on a
met2 line of its own. With `ends={"a": ("vip", "x"), "b": ("vin", "x")}`
you name the nets of each resistor's two ends instead: the ends of one net
share one met2 line, which is that net's pin, and an end on the body net is
strapped to the ring. A resistor with an even number of units starts and
ends on the side `ends_at` ("bottom" or "top"), one with an odd number ends
on the other side. A net with ends on both sides is refused; turn one
resistor round in `ends` so that they meet on one side.

Metal stays off the bodies of the array, except within 0.5 um of a body's
end, where the head's contact meets it. `tests/test_resistor_bodies.py`
reads that back from the GDS of arrays and of the built cells.

### Reference cells

`python3 -m coif.library DIR` (called by `make`) writes the reference cells
that `signoff/coif.toml` signs off one by one.

| Cell | Ports | Devices |
|---|---|---|
| coif_nfet | d g s b | nfet 2 x 2/0.5 in a substrate ring (b) |
| coif_pfet | d g s b | pfet 2 x 4/0.5 in an n-well ring (b), gates contacted at both ends |
| coif_pair | da db ga gb s vss | NMOS pair, 4 x 2/1 per side, sized for a CMFB input at 5 uA per side |
| coif_mirror | ref out vss | NMOS 1:4 mirror, 4 x 2/0.5 in, 16 x 2/0.5 out, for 10 uA in |
| coif_res2to1 | ap an bp bn vss | 2:1 pair from 2.85/20 um units in the order b a b b a b: a is 2 units, b is 4 |
| coif_mim1p | top bottom | 1 pF from 2 x 2 units of 11.2 x 11.2 um |
| coif_switch | in hold clk clkb vss | NMOS switch 2 x 2/0.15 with its 2/0.15 dummy |
| coif_switch_nodummy | in hold clk vss | the same switch without the dummy |

`coif.library` also writes 28 variants, named `coif_v_*` (see
`variant_cells` in `coif/library.py`): the least legal and long-channel
single devices, the PMOS forms, odd and large finger counts, narrow pairs,
mirrors and switches, a six-resistor array (`abcdefabcdef`), and MiM arrays
of 1 x 1 and 4 x 3 units and of one 1 x 1 um unit. `signoff/coif.toml`
signs them off in DRC, LVS and extraction; no row reads them.

## Checks

`signoff/coif.toml` runs DRC (KLayout and Magic), LVS (Magic and Netgen),
extraction (with wire resistance on every cell that a bench measures), and the
specification benches at three corners on the extracted netlists:

| Bench | Figure | Row |
|---|---|---|
| `benches/coif/pair.sp` | `offset_uv`: the gate difference ga - gb that balances the drain currents, drains held at vdd - 0.4 V, 10 uA tail | pair_offset, within 200 uV |
| `benches/coif/mirror.sp` | `error_pct`: 1:4 ratio error at 10 uA, output held at the diode voltage | mirror_error, within 1 % |
| `benches/coif/resistors.sp` | `ratio_error_pct`: rb / ra / 2 - 1, each driven by 1 V | resistor_ratio, within 0.2 % |
| `benches/coif/switch.sp` | `residual_pct`: 100 times the magnitude of the pedestal with the dummy over that without it, 0.5 V sampled onto 1 pF, 100 ps clock edges | dummy_residual, at most 50 % |
| `benches/coif/mim.sp` | `cap_error_pct`: capacitance of coif_mim1p between its plates against 1 pF, by AC at 1 MHz; it also prints each plate's capacitance to substrate | mim_cap (the project's own row), within 5 % at tt |

The project's own centroid check reads a built GDS back, finds every gate
area from the drawn poly and diffusion, names each gate by the labelled nets
of its diffusion sides, and compares the area-weighted centroids of two
devices exactly in database units:

```
python3 -m coif.checks.centroid build/coif/coif_pair.gds da db
make check-centroid
```

A device is every gate with the named net on a diffusion side. Labels on
li and met1 to met4 are followed down through their cuts to the
diffusion. The check fails on a missing or unreadable GDS, on a label that
reaches no gate's diffusion, and on two nets that share a gate (a drain and
the common source, for example), because their devices would overlap.

`make check-centroid` also runs it on every matched group of the sh_tia
sub-cells: `blocks/sh_tia/layout.py` writes each group's rows as placed,
with the two nets under test labelled, into `build/sh_tia/layout/matched/`,
and lists the checks in `checks.txt` there. The planted fault
`tests/faults/pair_centroid_shift.patch` moves one A group of the pair by one
group pitch; `signoff run` applies it to a copy and expects the centroid test
to fail.

A group that is off its centroid and listed in `signoff/pending` under
`layout:centroid:GROUP` (GROUP is the name of its GDS in `matched/`) is
printed as a listed miss and does not fail `make check-centroid`; any other
group off its centroid fails it, and so does a listed group that passes
(its row must come off the list). `make test` runs both checks.

The ring check reads every built GDS and finds the guard rings as closed
loops of tap. It fails on a ring with a gap, an n+ ring without n-well
under it, a ring whose licon or mcon cuts leave more than 680 nm (two
contact pitches) between neighbours, and a MOS gate or resistor body that
no passing ring of the right kind encloses (p+ for NMOS and resistors, n+
for PMOS). A cell with nothing to guard, such as the MiM capacitor, passes.

```
python3 -m coif.checks.rings build/coif/coif_nfet.gds
make check-rings
```

`make check-rings` reads the coif cells and the three sh_tia sub-cells.

Two planted faults go with it: `ring_gap.patch` cuts one contact pitch out
of one side of every ring, and `ring_removed.patch` draws coif_nfet with no
ring.

Measured figures and their cross-checks are in `doc/primitives.md`.

## sh_tia benches

`signoff/sh_tia.toml` includes the locked specification
`signoff/sh_tia.limits.toml`, adds the project's row hold_isolation, and
runs these decks of `benches/sh_tia/` at the three corners. Until the
layout exists every row is measured on the schematic netlists in
`build/sh_tia/`, and signoff prints it as met or missed "on the schematic".
All benches feed ibias with 10 uA from vdd, load each output with 5 pF and
start in track from the track operating point; trk's hold edges cross
vdd/2 on whole microseconds.

| Bench | Figure | Row |
|---|---|---|
| `thd.sp` | `thd_hold_db`: full-scale sine at 7/64 MHz (`--at cycles=C` gives C/64 MHz), 1.2 Vppd out, the held output sampled 450 ns after each of 64 hold edges (after two periods of settling), FFT by `benches/measure/thd.py`, checked against the sine fit of `benches/measure/sinefit.py` | thd_hold, and thd_hold_1v5 at 1.5 V (stretch) |
| `settle.sp` | `settle_ns`: held at -FS, input to +FS during the hold, from the track edge to the last exit from a 0.1 % band around the final value | settling |
| `loop_dm.sp` | `pm_deg`: differential loop broken between the amplifier outputs and the R1 taps, Tian's (Middlebrook's) double injection | pm_dm |
| `loop_cm.sp` | `pm_deg`: CMFB loop broken on vcntl | pm_cm |
| `supply.sp` | `idd_ua`: supply current, ibias included, averaged over the fifth clock period with the full-scale sine in | supply_current |
| `drift.sp` | `drift_mv`: largest change of the held output from 10 ns to 510 ns after the hold edge, of nine cases (-FS, 0, +FS, each with the input still, ramping up and ramping down at 0.825 V/us differential) | hold_drift |
| `pedestal.sp` | `error_mv`: held output 100 ns after the third hold edge with zero input | pedestal_offset (40 mismatch samples), pedestal_corners |
| `isolation.sp` | `isolation_mv`: larger change of the held output from 10 ns before to 400 ns after a full-scale input step during the hold, both directions | hold_isolation (the project's row) |

thd.py reads the tone from the record's header (`cycles = C`, which the
deck writes), and the sine fit finds its own frequency, so the two methods
are independent. thd.py stops with an error on a record that it cannot
read whole (a missing file, a garbled line, a count other than the one in
its header, a value that is not a number, a missing or garbled tone, a
count that puts the tone between bins), when the largest bin above DC is
not the tone's, when the fitted tone is more than 0.001 bin from the named
one, and when the FFT and the sine fit differ by more than 0.5 dB. The
figures of the last runs are in `doc/sh_tia.md`.

## Repository

| Path | Contents |
|---|---|
| `coif/` | the library: `tech.py`, `shapes.py`, `cell.py`, `devices.py`, `route.py`, `primitives/`, `checks/` |
| `blocks/sh_tia/` | the sample-and-hold: `size.py` and its kit sweep, `sizes.json`, `netlist.py` and the schematic netlists it writes, `op.py`, `layout.py` (the sub-cell layouts), `picture.py`, `cc_report.py` |
| `benches/` | ngspice decks: `coif/` for the primitive rows, `sh_tia/` for the block; `measure/` the THD scripts |
| `signoff/` | sign-off configurations, the locked limits, `pending` |
| `tests/` | pytest; `cases/` holds inputs that the tests draw, `faults/` the planted patches |
| `doc/` | measured figures of the reference cells, the sh_tia circuit, its floorplan and its design review |
