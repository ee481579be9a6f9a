# sh_tia: circuit and sizing

sh_tia is the sample-and-hold of Low-voltage sample-and-hold circuits,
Chapter 2: a fully differential two-stage transimpedance amplifier whose
compensation capacitor Cc is also the hold capacitor. In track (trk high) the
input resistors 2R1 turn the input into a current at each TIA input node X,
R1 feeds the output back, and the differential gain is -R1/2R1 = -0.5. In hold
S1 opens between the first stage and the gate G of the second stage, and Cc
holds the output. This page describes the circuit as `blocks/sh_tia/size.py`
sizes it and `blocks/sh_tia/netlist.py` writes it. Each figure names the run
that made it; `doc/layout.md` describes the layout of the sub-cells.

## Running the sizing

| Command | What it does |
|---|---|
| `make sizes` | sweeps the kit with ngspice, sizes the block, prints every size and table, and writes `blocks/sh_tia/sizes.json` and the four netlists beside it |
| `make views` | writes the netlists from the committed `sizes.json` into `build/sh_tia/` |
| `make op` | runs `benches/sh_tia/op.sp` at the three corners and nine crossings, and prints node voltages, switch resistances, the clock edge order and every saturation margin |

size.py sweeps eleven probe devices in VGS at the five process sections and
-40 C, 27 C and 125 C (the supply enters through the terminal voltages), and
the res_high_po and cap_mim_m3_1 units at the three passive corners. The sweep
takes about 5 s on two cores; the search for M2 that follows (next sections)
takes about 35 s of one core. It tells the sections apart by the threshold
shifts in their parameter files, because the names of the mixed sections read
the other way round from what they do to the NMOS: `fs` is slow NMOS with fast
PMOS. `--reuse` sizes from an existing device table, and a missing or
incomplete table stops the script.

## Circuit

| Part | Devices | Purpose |
|---|---|---|
| Second stage | M1 (PMOS, 12 x 5/0.5) with M2 (NMOS, 40 uA, 8 x 2/1), Rc (3 units) and Cc from the drain to G | common-source driver of the 5 pF load and R1 |
| First stage | M12 (NMOS common gate, 20 uA) from X to D, M4 (PMOS, L = 8 um, degenerated) from vdd to D | current input at X, output D |
| Sink | NMOS 28 x 19.43/4 over 24 units of res_high_po at each X, gate on vcntl | takes the static current of the resistors and M4's current |
| Local amplifier | small PMOS pair (4 x 4/0.5, 5 uA tail), NMOS mirror, output B on M12's gate | holds X at a node vr, fast |
| Servo | matched PMOS pair (14 x 15.71/4, wells on vdd, about 0.64 uA tail), NMOS mirror (2/20), 12 pF PMOS capacitor (12 x 20/6) at vr; it sees X through 101 kohm | moves vr until X sits at vxref, slow |
| Hold reserve | M12x (gate B, drain vdd, 50 uA) and its NMOS sink into a node xs, joined to X by a switch on ck2 | keeps X regulated in hold when the input moves |
| Switches | S1 (2 x 3/0.15) D to G with its half-size dummy on G; S2 (4 x 3/0.15) D to vclamp with its dummy (2 x 3/0.15) on D | track and hold |
| vclamp | PMOS diode at M1's current density, 20 uA | holds D near the quiescent G in hold |
| CMFB | PMOS pair at vs and vcmref, NMOS mirror, output vcntl on the sinks | sets the output common mode |
| Resistor network | R1 (8 units of 2.85/20), 2R1 (16 units), sense divider (0.35/50 units), reference divider (0.69/20 units) | gain, CM sense and the references vxref and vcmref |
| Clock generator | six inverters | ck1 for S1, ck2 for S2 and the hold reserve, one delay after ck1 on both edges |

The clock generator drives S1 from trk through two inverters and S2 from trk
through three, one of them slowed by long devices. S2 therefore closes after
S1 opens at the falling edge and opens after S1 closes at the rising edge. The
operating-point deck measures both gaps at every corner and crossing.

### Levels

X is set by a divider to 0.15 vdd (0.243 V to 0.297 V). It is as high as the
lowest gate voltage and the local amplifier's tail allow, because the sink's
degeneration needs the room: G is lowest with fast NMOS, slow PMOS, -40 C and
1.62 V, where it is 0.40 V, and M12 still keeps 106 mV over VDSAT there with
low passives. The output common mode is vcmref / 0.364 = 0.344 vdd. The CMFB
senses the outputs through a divider that brings vs down to about 0.2 V, where
its PMOS pair still has a saturated tail at fast NMOS, slow PMOS, -40 C and
1.62 V. Sensing the outputs rather than a tap of R1 keeps the CMFB still in
hold, when X moves but the outputs do not.

### Why the sinks carry the CMFB

M4 is a fixed current source mirrored from a degenerated diode reference, so
its two halves match, and the CMFB sets the sinks. The sink current is then
M4's current plus whatever the resistors bring into X, at every corner. A PMOS
load long enough for the thesis's L = 8 um cannot also be driven by the CMFB at
1.62 V: its gate would sit below 0.2 V at slow PMOS and -40 C.

### Hold margin

When the input changes by full scale during hold, the current into X changes
by 1.2 V / 2R1, up to 37.7 uA at ff, -40 C with low passives. M12 must not
cut off, or X rises and the held output moves by about 10 mV. The margin is
taken at the low passives and at the temperature and supply of each grid
point, with ibias 20 % low and the mirrors 10 % short of their ratios: M12 and
M12x together carry 70 uA against the 65.7 uA this needs. After a full-scale
change at least 15.7 uA is left over the 10 uA margin across the grid.

The current is not carried by M12 alone, because every microampere of M12's
and M4's current reaches the output offset through R1. A switched second sink
was tried first. It turns the extra current on at the hold edge, B has to
move, and the common-mode step at X, converted to a differential error by the
unequal halves at full scale, moved the held output by 1.9 mV over the drift
window at tt. The reserve M12x runs all the time into its own node xs, which
sits within about 10 mV of X because M12x has M12's gate and current density.
The switch on ck2 joins xs to X without a current step, and in track the
reserve touches neither X nor the offset.

### Local amplifier and servo

X must stay at low impedance in track, or the settling of a full-scale step
waits for the error at X to decay, and in hold, or the held output follows the
input. Its level must also match between the halves, because its error
reaches the output 1.5 times: in the 40-sample run the halves' X differed by
0.74 mV at one sigma, which is the largest single term of the offset. One amplifier cannot do both: the pair
that matches well enough is the largest capacitance at X, and with it a fast
loop rings against the main loop while a slow one left the settling at 654 ns.
The local amplifier is therefore split. A small, fast pair holds X at vr, with
the local loop crossing near 30 MHz, far above the main loop's fu. A slow servo
built from the matched pair sees X through 101 kohm, which keeps its gate
capacitance off X, and moves vr until X sits at vxref. The fast pair's offset
of a few millivolts is inside the servo's loop. The servo is slow, about
0.64 uA of tail current into 12 pF, so that it integrates little of X's brief
error during a step; a faster servo lengthened the settling to 344 ns. Its
capacitor is a PMOS with the gate on vr and the channel on vdd, because vr sits
near 0.27 V, below an NMOS threshold, where an NMOS capacitor is depleted. The
tail is a single 1 um finger off the PMOS rail, and at that width it carries
about twice its width ratio; size.py assumes the measured current.

Rc places the zero on the output pole, Rc = (1 + CL/Cc)/gm1. With M2 at
40 uA a side (the next section derives it) the output pole sits near 2.9 fu
at tt, and Rc of three units (7.3 kohm against the rule's 7.56 kohm) puts
the zero at 25.9 MHz.

## Second-stage current from the extraction

M2, the second stage's current source, was a constant of the first budget
(60 uA a side). size.py now derives it (`derive_m2`): the least current, in
steps of two fingers of the NMOS mirror's 5 uA unit (the vbn row is a
palindrome, so each device in it takes an even count), whose figures,
predicted on the extraction, meet every design target at the three
corners and the nine crossings. M1 is scaled with it at its current density,
and Rc keeps its rule (1 + CL/Cc)/gm1, rounded to whole units. A figure on
the extraction is size.py's own figure with the shift that `make assembled`
measured (`EXTRACTION_RUNS` in size.py; the search takes the worst shift of
every run, so that a new run can keep M2 or raise it but not lower it):

| Figure | Target in the search | How it is predicted |
|---|---|---|
| pm_dm | at least 62 deg at corners, 55 deg at crossings | loop model, plus the shift from size.py to the assembly (-6.1 to -7.6 deg) |
| pm_cm | at least 45 deg | loop model, plus its shift (-2.4 to -3.0 deg) |
| settling | at most 360 ns at corners, 450 ns at crossings | slew of the falling output at M2's current into 5 pF and Cc, then the closed half's linear step response (`settling()`), times the model's error against the settle bench (1.20, the largest of 12 points below), times the assembly's ratio to the schematic (1.07 to 1.21) |
| thd | at most -66 dB | open-loop HD of the second stage over the loop gain at fin, plus its shift |
| drift | at most 0.5 mV | size.py's drift, which falls with the hold attenuation 1 + a gm1 R1, times the assembly's ratio to it (3.1 to 5.7) |
| isolation | at most 0.5 mV | size.py's isolation, times its ratio (0.23 to 1.0) |
| offset | at most 7 mV at 3 sigma | the offset budget |
| supply | at most 500 uA | sum of the branches |
| saturation | no branch at or below VDS = VDSAT | the grid of 5 sections x 3 temperatures x 3 supplies x 3 passive corners; a design that fails is refused |

The drift needs little of the attenuation: at 10 uA a side the attenuation
is 7.0 and the predicted drift 0.13 mV. Settling sets M2. The search as
size.py prints it (worst corner or crossing of each figure):

| M2 a side | M1 fingers | Rc target / units | least 1 + a gm1 R1 | pm_dm | settling | thd | drift | supply | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 10 uA | 28 | 15.58 kohm / 6 | 7.0 | 60.6 deg | 737 ns (tt ibias 8uA) | -63.1 dB | 0.131 mV | 336 uA | not met |
| 20 uA | 4 | 11.40 kohm / 5 | 9.2 | 63.7 deg | 460 ns (fast high-R -40C 1.98V) | -70.2 dB | 0.100 mV | 360 uA | not met |
| 30 uA | 12 | 9.20 kohm / 4 | 11.3 | 64.1 deg | 373 ns (ss_125c_1v62) | -75.2 dB | 0.081 mV | 384 uA | not met |
| 40 uA | 12 | 7.56 kohm / 3 | 13.4 | 63.6 deg | 330 ns (fast high-R -40C 1.98V) | -78.9 dB | 0.069 mV | 408 uA | met |

(`python3 blocks/sh_tia/size.py` at the commit that adds this section, with
the worst shifts of both assemblies; pm_dm's worst point is the crossing
slow low-R 125C 1.62V, thd and drift are at ss_125c_1v62, supply at tt
with ibias at 12 uA. The M1 finger counts differ because M1 and its
replica share one finger width. Derived with the 60 uA assembly's shifts
alone, at commit 9b49278, the search also stopped at 40 uA. With the 40 uA
assembly's shifts alone it would stop at 30 uA: its settling ratio at
ss_125c_1v62 is 1.126 against 1.207, and 30 uA would then read 352 ns at
its worst point (the crossing fast high-R -40C 1.98V); the worst-of-runs
rule keeps 40 uA.)

So M2 is 40 uA a side (8 fingers of 2/1), M1 12 fingers of 5/0.5 (60 um),
Rc three units (7.27 kohm at tt against the rule's 7.56 kohm), gm1 0.77 mS
and the hold attenuation 14.0 at tt (17.7 at 60 uA).

The settling model was checked against the settle bench of a study of the
schematic at commit 647b6dd (M2 at 60, 45, 30 and 20 uA a side, M1 scaled
alike, Rc at its rule): bench over model from 0.96 to 1.20 over the twelve
points, the largest at ff_m40c_1v98 with 60 and 45 uA. On the new sizes the bench
(schematic, `make assembled` of 9b49278) reads 199 / 250 / 171 ns against
the model's 178 / 225 / 143 ns at tt / ss_125c_1v62 / ff_m40c_1v98,
ratios 1.12, 1.11 and 1.19, inside that range. tests/test_sh_tia_size.py
compares the model at tt and 60 uA with a hand calculation (one pole after
the slew) within 15 %.

### Fewest fingers

Every device is drawn with the fewest fingers that its matching order
allows, each at most 20 um wide (`fewest()`), and a device and its replica
share one finger width (`fewest_shared()`). The searches still step the
area in the old fingers, so the matching areas are unchanged (offset budget
5.60 mV at 3 sigma against 5.62 mV). M1 20 x 4 um to 12 x 5 um (with M2 at
40 uA), the vclamp replica 5 x 4 um to 4 x 5 um, the sinks 68 x 8 um to
28 x 19.43 um, the servo pair 22 x 10 um to 14 x 15.71 um, the servo
capacitors 48 x 5 um to 12 x 20 um, M2 12 to 8 fingers (its current). M12
and M12x keep 8 and 20 fingers of 5 um, the only width they share with a
count that their p n n p order allows; M4 and its diode keep 22 and 11
fingers of 5 um, which the layout draws in rows of a hand-made order
(three rows when these sizes were chosen, five since the packing,
`doc/layout.md`); the unit mirrors and the switches keep their units. The extracted
amplifier holds 491 devices against 698 (LVS of `signoff run` on the sizes
of 9b49278, against the CI run of 85b4681), and 59,705 resistors against
84,513.
`make op` shows every device that should be saturated saturated at the
three corners and nine crossings; the least margin is 46 mV (the servo
mirror ms4n at ss_125c_1v62, fast 125C 1.62V and slow low-R 125C 1.62V).
size.py refuses a design with a branch out of saturation on its grid: with
the servo load four times longer the servo load leaves saturation by 179 mV
at ss 125C 1.62V; a test checks that the saturation check finds it.

### Predicted and measured at 40 uA

`make assembled JOBS=6` on commit 9b49278 (2026-12-25, from 08:53 UTC, cores
2 to 7) ran every bench on the schematic and on the three extracted
sub-cells wired by the schematic's top netlist (capacitance alone at the
three corners, wire resistance at tt). "Predicted" is size.py's figure on
the extraction made before that run (the shifts of the 60 uA assembly);
"60 uA" is the assembly of commit 9ba629a (doc/layout.md).

| Row | Limit | Corner | size.py, schematic | Schematic | Predicted on the assembly | Assembly, capacitance | Assembly, wire resistance | 60 uA assembly, capacitance |
|---|---|---|---|---|---|---|---|---|
| thd_hold | at most -60 dB | tt | -82.9 | -85.1 | -87.4 | -85.5 | -85.8 | -95.4 |
| | | ss_125c_1v62 | -81.5 | -91.6 | -78.9 | -94.1 | | -88.1 |
| | | ff_m40c_1v98 | -85.0 | -84.3 | -87.0 | -85.3 | | -92.2 |
| settling | at most 450 ns | tt | 213 | 199.3 | 230 | 214.2 | 227.6 | 172.6 |
| | | ss_125c_1v62 | 270 | 250.0 | 326 | 281.4 | | 229.9 |
| | | ff_m40c_1v98 | 172 | 170.6 | 181 | 181.9 | | 146.0 |
| pm_dm | at least 55 deg | tt | 82.4 | 81.1 | 76.3 | 76.1 | 76.4 | 75.3 |
| | | ss_125c_1v62 | 83.8 | 81.7 | 76.4 | 76.2 | | 75.4 |
| | | ff_m40c_1v98 | 80.0 | 79.2 | 74.2 | 73.9 | | 73.2 |
| pm_cm | at least 45 deg | tt | 88.4 | 86.0 | 85.8 | 85.7 | 85.6 | 85.8 |
| | | ss_125c_1v62 | 88.2 | 86.1 | 86.0 | 85.9 | | 86.0 |
| | | ff_m40c_1v98 | 88.5 | 85.8 | 85.6 | 85.5 | | 85.6 |
| supply_current | at most 700 uA | tt | 347 | 325.0 | 347 | 325.7 | 326.1 | 365.1 |
| | | ss_125c_1v62 | 336 | 311.7 | 336 | 312.2 | | 351.3 |
| | | ff_m40c_1v98 | 361 | 341.3 | 361 | 342.3 | | 382.1 |
| hold_drift | at most 1 mV | tt | 0.009 | 0.056 | 0.029 | 0.031 | 0.052 | 0.023 |
| | | ss_125c_1v62 | 0.012 | 0.083 | 0.063 | 0.069 | | 0.049 |
| | | ff_m40c_1v98 | 0.008 | 0.029 | 0.033 | 0.044 | | 0.027 |
| pedestal_offset | within 10 mV | tt, mean -/+ 3 sigma of 40 samples | 5.60 (3 sigma) | -6.47 / 7.10 | | -5.80 / 5.93 | not run | -3.74 / 4.85 |
| pedestal_corners | within 10 mV | tt | | -6e-9 | | -0.033 | -0.949 | -0.032 |
| | | ss_125c_1v62 | | 3e-8 | | -0.031 | | -0.028 |
| | | ff_m40c_1v98 | | -2e-9 | | -0.033 | | -0.034 |
| hold_isolation | at most 1 mV | tt | 0.052 | 0.043 | 0.029 | 0.032 | 0.116 | 0.023 |
| | | ss_125c_1v62 | 0.068 | 0.077 | 0.064 | 0.068 | | 0.050 |
| | | ff_m40c_1v98 | 0.043 | 0.027 | 0.010 | 0.010 | | 0.0084 |
| thd_hold_1v5 (stretch) | at most -60 dB | tt, vdd 1.5 V | | -85.6 | | -87.0 | -87.6 | -96.6 |
| | | ss_125c_1v62, vdd 1.5 V | | -87.7 | | -84.9 | | -80.3 |
| | | ff_m40c_1v98, vdd 1.5 V | | -81.4 | | -83.7 | | -93.8 |

size.py's settling column is its model times the model's error (1.20).
The run took from 08:53 to 09:57 UTC; the two wire-resistance thd runs at
tt were the last to end, each about 48 minutes of one core (about 60 on the
60 uA sizes).

Every row is met on the schematic and on the assembly at the three corners,
with hold_drift at most 0.069 mV on the assembly (0.5 mV asked). The
predictions made before the run hold for pm_dm and pm_cm to 0.3 deg,
isolation to 0.004 mV and settling within its model error (predicted
230 / 326 / 181 ns, measured 214 / 281 / 182 ns). THD came out 1.9 and 1.7
dB worse than predicted at tt and ff_m40c_1v98 and 15 dB better at
ss_125c_1v62, and drift 33 % above it at ff_m40c_1v98; both stay far inside
their targets. size.py's supply is 19 to 24 uA above the bench; its
branches were not compared with the bench one by one.

Against 60 uA the assembly settles 36 to 52 ns slower (the margin to 450 ns
at ss_125c_1v62 falls from 220 to 169 ns), gains 0.7 to 0.8 deg of pm_dm,
reads THD 9.9 dB worse at tt and 6.9 dB worse at ff_m40c_1v98 but 6.0 dB
better at ss_125c_1v62 (25 dB or more inside -60 dB), drifts up to
0.020 mV more and draws 39 to 40 uA less. pedestal_offset on the
schematic moved from -7.05 / 6.62 mV to -6.47 / 7.10 mV (mean -/+ 3 sigma
of the same 40 seeds), within the 10 mV limit.

With wire resistance at tt the assembly reads -0.949 mV of pedestal
against -0.429 mV on the 60 uA sizes, and 0.116 mV of isolation against
0.064 mV; both stay far inside their limits (10 mV and 1 mV). The
pedestal bench at tt on copies of the wire-resistance assembly, each with
one supply's wire resistors inside sh_tia_amp set to 1 mohm (a scratch
script, 47,138 resistors of vss and 8,515 of vdd), read -0.035 mV with vss
so shorted, -0.974 mV with vdd, and -0.060 mV with both: the offset is in
the amplifier's vss wiring, where the two halves' currents reach vss
through unequal resistance (the capacitance-only assembly reads
-0.033 mV). Which rows share the unequal path was not traced further; the
packing of the sub-cells redraws the vss wiring (issue 19) and the top
cell places the supply ports (issue 20).

### Supply by branch

size.py's branches at tt (uA, averaged over a clock period): second stage
118.2 (M1 of both halves, which carries M2 and the currents into R1 and the
sense string; 158.2 at 60 uA), first stage 40.0, hold reserve 100.0, bias
rails 40.0, vclamp replica 20.0, local amplifiers and CMFB 12.5, reference
divider 4.5, clock generator 2.0, ibias 10.0: 347.3 in all (336.4 at
ss_125c_1v62, 361.2 at ff_m40c_1v98, 407.8 at the ibias-12 uA crossing). The
supply bench reads 325.0 / 311.7 / 341.3 uA on the schematic.

### Faults predicted on the extraction

size.py predicts each acceptance fault on the extraction, its figure as a
band over the settling model's error (0.96 to 1.20), and names the row
nearest to catching it:

| Fault | Row size.py names | Predicted on the extraction | Measured | Caught |
|---|---|---|---|---|
| cc_open | pm_dm, ss_125c_1v62 | -8.8 deg (fails) | -25.5 / -39.1 / -20.7 deg on the extracted sub-cells (wire resistance, `signoff run` of a23bcb1) | yes |
| s1_stuck_closed | hold_drift, every corner | 206 mV (fails) | 530.8 / 513.6 / 526.2 mV on the schematic (same run) | yes |
| rc_shorted | pm_dm, ff_m40c_1v98 | 58.0 deg (a listed miss) | 60.1 / 59.8 / 58.6 deg on the extracted sub-cells (`signoff run --only faults` of the sizes of 9b49278) | no, listed |
| mirror_halved | settling, ss_125c_1v62 | 306 to 381 ns (a listed miss) | 285.7 / 332.7 / 241.2 ns on the schematic; 312.9 / 387.8 / 435.4 ns on the capacitance-only assembly of a patched copy of 9b49278 | no, listed |

Measured figures are at tt / ss_125c_1v62 / ff_m40c_1v98. rc_shorted came
within 0.6 deg of its prediction. mirror_halved's settling on the assembly
is worst at ff_m40c_1v98, not at ss_125c_1v62 where size.py put it, and
there it is 1.8 times the schematic's (the fault-free design's ratio is
1.07); that run was not looked into further. With M2 halved the assembly
keeps pm_dm 69.7 / 68.8 / 68.5 deg and THD -73.9 / -74.1 / -75.9 dB. Both
misses stay in `signoff/pending` with these figures. settling is a row of
the top cell, so until the top cell is drawn signoff judges mirror_halved
on the schematic's settling. The rc_shorted patch now also sets Rc to two
units (the resistor array puts the ends of an odd string on opposite
sides, where one net cannot have both; with both ends on G the count
changes nothing).

## Predicted figures

The predictions in this section and the next describe the first sizing, with
M2 at 60 uA a side (the section above gives the present one). They are from
`python3 blocks/sh_tia/size.py` at the commit that added this page. The schematic runs beside them used the same sizes: the loops
by Tian's method in ngspice, the THD from a 66-period transient, the offset
from 40 seeded mismatch samples of the track operating point, and settling,
drift and isolation from transients set up as the specification describes
them. These runs came before the committed benches; the sign-off figures of
the benches are in the next section.

| Figure | tt | ss_125c_1v62 | ff_m40c_1v98 | Row limit | Schematic runs at the same corners |
|---|---|---|---|---|---|
| pm_dm (deg) | 81.4 | 82.8 | 79.0 | at least 55 | 79.7, 80.3, 77.8 |
| fu (MHz) | 7.12 | 5.22 | 9.72 | | 7.39, 5.55, 10.0 |
| loop gain at fin (dB) | 36.3 | 33.6 | 39.1 | | 36.5, 33.8, 39.3 |
| pm_cm (deg) | 88.4 | 88.2 | 88.5 | at least 45 | 86.0, 86.1, 85.9 |
| settling (ns) | 185 | 245 | 140 | at most 450 | 159, 190, 137 |
| hold THD (dB) | -88.2 | -87.6 | -89.9 | at most -60 | -93.3 at tt |
| offset, 3 sigma (mV) | 5.62 | | | target 7, row 10 | sigma 2.07 mV, mean plus 3 sigma 6.27 mV |
| drift, differential (mV) | 0.007 | 0.009 | 0.006 | at most 1 | 0.027, 0.054, 0.010, worst of the six cases |
| isolation (mV) | 0.041 | 0.053 | 0.035 | at most 1 | 0.033, 0.058, 0.021 |
| supply (uA) | 387 | 376 | 401 | at most 700 | 364, 351, 381 at the track operating point |

The drift runs hold for 1 us, so that the window from 10 ns to 510 ns after
the hold edge lies in one hold phase. The offset runs take the track
operating point; the specification's row reads the held output 100 ns after
the hold edge, which adds the pedestal, under 0.02 mV without mismatch.
Every run starts from the track operating point. From the hold operating
point the block takes several microseconds to recover, because the CMFB's
tail slews the large sink gates.

The models disagree with the schematic in four places, and none of them
changes a verdict. The CMFB model puts its crossover at 0.21 MHz at tt
against 0.33 MHz in ngspice. The settling estimate leaves out the servo and the
common-mode loop, and reads 245 ns at ss_125c_1v62 against 190 ns simulated.
The local loop of X reads 63 MHz to 90 MHz and about 35 deg in the model,
but `make op` measures it at 17 MHz to 36 MHz with phase margins of 116 deg
to 150 deg at the corners, and the transients show no ringing; the model's
figure for that loop is not trusted. The THD model takes the second stage's
distortion over the loop gain at fin and reads 5 dB worse than the transient.

Simulation cannot show the voltage coefficient of res_high_po, which the kit
models as a linear resistor, and 6 dB of the THD margin is kept for it.

## Sign-off figures on the schematic

`signoff run signoff/sh_tia.toml` runs the benches of `benches/sh_tia/` (the
README lists them) at the three corners. The rows of the top cell run on the
schematic netlists, because the top cell is not drawn yet; signoff prints
them as met "on the schematic" and keeps them open. The loop rows pm_dm and
pm_cm belong to the sub-cells, which are drawn, and run on their extracted
netlists; `doc/layout.md` gives those figures. The figures below are from
the CI run of commit f832e98 on a fresh clone, on two cores, on 2026-12-24,
except the two loop rows, which are the schematic figures of the CI run of
commit cf267f9, before the layout. size.py's predictions are those of the
previous section.

| Row | Limit | tt | ss_125c_1v62 | ff_m40c_1v98 | size.py (tt, ss, ff) |
|---|---|---|---|---|---|
| thd_hold (dB) | at most -60 | -93.0 | -90.7 | -88.3 | -88.2, -87.6, -89.9 |
| settling (ns) | at most 450 | 160 | 190 | 138 | 185, 245, 140 |
| pm_dm (deg), cf267f9 | at least 55 | 79.7 | 80.3 | 77.8 | 81.4, 82.8, 79.0 |
| pm_cm (deg), cf267f9 | at least 45 | 86.0 | 86.1 | 85.9 | 88.4, 88.2, 88.5 |
| supply_current (uA) | at most 700 | 364 | 351 | 381 | 387, 376, 401 |
| hold_drift (mV) | at most 1 | 0.031 | 0.056 | 0.015 | 0.007, 0.009, 0.006 |
| pedestal_offset (mV) | within 10, mean +/- 3 sigma of 40 samples at tt | -6.30 to 6.19 (mean -0.05, sigma 2.08) | | | 5.62 (3 sigma) |
| pedestal_corners (mV) | within 10 | -5e-8 | -4e-8 | 2e-8 | 0.011, 0.003, 0.018 |
| hold_isolation (mV), the project's row | at most 1 | 0.033 | 0.057 | 0.021 | 0.041, 0.053, 0.035 |
| thd_hold_1v5 (dB), stretch | at most -60 at 1.5 V | -95.3 | -82.4 | -87.9 | none: size.py's grid stops at 1.62 V |

Every simulation now runs with ngspice's KLU solver (`[spice] options` in
`signoff/sh_tia.toml`), which the extracted amplifier needs. Against the
default solver in the run of cf267f9, THD moved by 0.5 dB, 0.1 dB and
1.6 dB at tt, ss_125c_1v62 and ff_m40c_1v98, and by 1.6, 0.1 and 0.9 dB at
1.5 V. At -90 dB a harmonic is about 20 uV on the 600 mV tone; the cause of the
difference was not looked into further. Every other row read the same to
the figures shown.

The crossover of the differential loop is at 7.38 MHz, 5.54 MHz and
10.0 MHz, and of the CMFB loop at 0.33 MHz, 0.23 MHz and 0.45 MHz (loop_dm
and loop_cm print them as fu_mhz). The FFT and the sine fit gave the same
THD to 0.001 dB at every corner; the held samples are coherent, so the two
methods see the same bins, and the check is there to catch a wrong bin or
a record read in part.

Where the schematic and size.py differ by more than 20 %:

- hold_drift, 3 to 6 times the prediction. size.py counts the ramp through
  Zin and a tenth of a side's droop, and nothing else. The benches show the
  largest drift with the input held at full scale and still: case 0 of the
  drift bench moves 0.021 mV at tt, and case 3 (zero input, still) moves
  0.0002 mV. A scratch run of that case at tt read the held output at
  11 ns, 50 ns, 300 ns and 990 ns after the hold edge: it falls by 0.018 mV
  in the first 50 ns and then stays within 0.0005 mV. So the figure is the
  tail of the hold transition, which the 10 ns start of the window still
  catches, at full scale where the two halves do not cancel. It is 18
  times below the limit at its worst corner.
- thd_hold at tt (4.8 dB, a factor 1.7 in harmonic amplitude) and ss
  (3.1 dB). size.py divides the second stage's open-loop distortion by the
  loop gain at fin; it is a bound, and the held samples come out cleaner.
  At ff the two agree.
- settling at ss_125c_1v62 (245 ns against 190 ns). The estimate adds the
  slewing time to a linear settling of ln(1000) time constants, as if the
  linear part started from the whole step; it starts from what is left
  when slewing ends.
- hold_isolation at ff_m40c_1v98 (0.035 mV against 0.021 mV). size.py's
  Zin rests on its model of the local loop of X, which disagrees with
  `make op` (see above); the error is largest at ff.
- pedestal_corners. size.py gives 2 % of one side's charge injection; the
  row reads the differential output of a symmetric schematic, where the
  two sides' pedestals cancel to within the simulator's tolerance. The
  pedestal reaches the output through mismatch, which pedestal_offset
  measures.

`make full` runs the long forms of two rows. THD from 256 held samples
reads -94.3 dB, -91.3 dB and -91.6 dB at tt, ss_125c_1v62 and ff_m40c_1v98,
and -96.5 dB, -82.5 dB and -88.9 dB at 1.5 V; each run took 15 to 17 minutes
of one core. The pedestal on 200 mismatch samples at tt gives a mean of
-0.16 mV and a sigma of 1.83 mV, so mean +/- 3 sigma spans -5.66 mV to
5.34 mV. Both come from one run of the two `make full` commands at commit
d76b832 on 2026-12-24, four cores at a time.

Every transient bench steps at most 2 ns. At tt a step of 0.5 ns moved the
settling time by 0.4 ns, the drift by 0.001 mV, the supply current by
0.002 uA and a mismatch sample of the pedestal by 0.0003 mV, and took twice
as long. One thd run of 66 periods at reltol = 1e-4 took 3.0 minutes on one
core of an idle machine at tt, and 3.2 to 4.2 minutes a run in CI, where
two runs share two cores: 22 core-minutes for the six thd runs against the
architecture's 18. The whole sh_tia sign-off took 39 core-minutes of
simulation (thd 22, pedestal 9.9, drift 3.1, supply 1.4, isolation 1.0,
settle 0.6, loops 0.7), and CI 22 minutes in all. In the CI run of
f832e98, with the drawn sub-cells, the sh_tia sign-off took 17 s for DRC,
18 s for LVS, 194 s for extraction, 1157 s for the benches and 671 s for the
four acceptance faults, and CI 1940 s in all.

