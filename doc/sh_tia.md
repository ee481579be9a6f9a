# sh_tia: circuit and sizing

sh_tia is the sample-and-hold of Low-voltage sample-and-hold circuits,
Chapter 2: a fully differential two-stage transimpedance amplifier whose
compensation capacitor Cc is also the hold capacitor. In track (trk high) the
input resistors 2R1 turn the input into a current at each TIA input node X,
R1 feeds the output back, and the differential gain is -R1/2R1 = -0.5. In hold
S1 opens between the first stage and the gate G of the second stage, and Cc
holds the output. This page describes the circuit as `blocks/sh_tia/size.py`
sizes it and `blocks/sh_tia/netlist.py` writes it. Its layout is a later
step, so every figure below is from the schematic.

## Running the sizing

| Command | What it does |
|---|---|
| `make sizes` | sweeps the kit with ngspice, sizes the block, prints every size and table, and writes `blocks/sh_tia/sizes.json` and the four netlists beside it |
| `make views` | writes the netlists from the committed `sizes.json` into `build/sh_tia/` |
| `make op` | runs `benches/sh_tia/op.sp` at the three corners and nine crossings, and prints node voltages, switch resistances, the clock edge order and every saturation margin |

size.py sweeps eleven probe devices in VGS at the five process sections and
-40 C, 27 C and 125 C (the supply enters through the terminal voltages), and
the res_high_po and cap_mim_m3_1 units at the three passive corners. The sweep
takes about 5 s on two cores. It tells the sections apart by the threshold
shifts in their parameter files, because the names of the mixed sections read
the other way round from what they do to the NMOS: `fs` is slow NMOS with fast
PMOS. `--reuse` sizes from an existing device table, and a missing or
incomplete table stops the script.

## Circuit

| Part | Devices | Purpose |
|---|---|---|
| Second stage | M1 (PMOS, 20 x 4/0.5) with M2 (NMOS, 60 uA), Rc and Cc from the drain to G | common-source driver of the 5 pF load and R1 |
| First stage | M12 (NMOS common gate, 20 uA) from X to D, M4 (PMOS, L = 8 um, degenerated) from vdd to D | current input at X, output D |
| Sink | NMOS 68 x 8/4 over 24 units of res_high_po at each X, gate on vcntl | takes the static current of the resistors and M4's current |
| Local amplifier | small PMOS pair (4 x 4/0.5, 5 uA tail), NMOS mirror, output B on M12's gate | holds X at a node vr, fast |
| Servo | matched PMOS pair (22 x 10/4, wells on vdd, about 0.64 uA tail), NMOS mirror (2/20), 12 pF PMOS capacitor at vr; it sees X through 101 kohm | moves vr until X sits at vxref, slow |
| Hold reserve | M12x (gate B, drain vdd, 50 uA) and its NMOS sink into a node xs, joined to X by a switch on ck2 | keeps X regulated in hold when the input moves |
| Switches | S1 (2 x 3/0.15) D to G with its half-size dummy on G; S2 (2 x 6/0.15) D to vclamp with its dummy on D | track and hold |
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
60 uA, the budget's 180 uA for the second stage, the output pole sits near
3 fu, so the zero adds margin but does not carry it.

## Predicted figures

The predictions are from `python3 blocks/sh_tia/size.py` at the commit that
adds this page. The schematic runs beside them used the same sizes: the loops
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

