# Reference primitives: measured figures

The figures below come from `bash .ci/run` on a fresh clone of commit
06c5855 (2026-12-23), which ran `signoff run signoff/coif.toml` whole. The
pair and mirror figures are the same as at commit 72e9278, where they were
first measured. Each figure is measured on the netlist that Magic extracted
with wire resistance (`parasitics = "rc"`), with reltol = 1e-4.

| Row | tt | ss_125c_1v62 | ff_m40c_1v98 | Limit |
|---|---|---|---|---|
| pair_offset (uV) | -29.82 | -30.06 | -29.60 | -200 to 200 |
| mirror_error (%) | 0.0398 | 0.0326 | 0.0463 | -1 to 1 |

## Pair offset

The offset is set by the source wiring. Every diffusion column of the
extracted pair reaches the source strip through about 38.6 ohm of li,
shared by the two fingers on either side of it, plus 8.4 ohm to each
finger's own edge. In the ABBA row (dummy, A A B B B B A A, dummy) the two
outer A fingers share their source column with a dummy that carries no
current, while every B finger shares its column with a conducting finger.

With 1.25 uA in each finger, the source of an outer A finger sits at
(38.6 + 8.4) x 1.25 uA = 58.7 uV and every other source at
38.6 x 2.5 uA + 8.4 x 1.25 uA = 107.0 uV. The mean source of A is therefore
(58.7 + 107.0) / 2 = 82.8 uV against 107.0 uV for B, 24.1 uV lower. The
drain currents balance when ga - gb = (1 + gmb/gm) x (Vs,A - Vs,B). A
schematic operating point of one finger at tt (`@m[gm]`, `@m[gmbs]`) gives
gm = 22.95 uS and gmb = 4.72 uS, so gmb/gm = 0.205 and the hand estimate is
1.205 x (-24.1 uV) = -29.1 uV, against -29.8 uV from the bench at tt. The
sign and the size agree.

The same bench on the schematic netlist (`signoff sim signoff/coif.toml pair
--schematic --corner tt`) gives -0.0004 uV, under the 1 uV that a
symmetric bench must give.

## Mirror error

The second way counts the current of every finger. The extracted netlist
from `signoff extract signoff/coif.toml coif_mirror` was run in ngspice at
each corner with the bench's sources, and `@m[id]` of every device was summed
by the net on its drain side (ref or out). The ratio error from these sums
is 0.03981 % at tt, 0.03254 % at ss, 125 C, 1.62 V and 0.04630 % at ff,
-40 C, 1.98 V, against 0.03980 %, 0.03255 % and 0.04630 % from the current
of the bench's holding source in the same runs. These runs used the kit's
plain `tt`, `ss` and `ff` sections; the passives' corner does not change a
netlist that has no kit resistor. The small differences are the rounding of
printed values.

A hand estimate of the source columns alone gives the same sign and about
two thirds of the size. Each source column carries two fingers of 2.5 uA
except the two at the row ends, which carry one output finger next to a
dummy. Those two output fingers have a source 38.6 ohm x 2.5 uA = 96 uV
lower than the rest, so the mean output source is 12.0 uV below the mean
reference source. With (gm + gmb)/Id = 22.2 /V at tt (schematic operating
point, gm = 45.2 uS, gmb = 10.3 uS at 2.5 uA), that is +0.027 %. The
remainder of the measured +0.040 % was not computed by hand. The likely
source is the met2 source strip, which collects 50 uA and reaches the ring
only at its two ends, so that the output groups, which lie on average nearer
the ends than the reference groups, see less drop.

## Resistor ratio

| Row | tt | ss_125c_1v62 | ff_m40c_1v98 | Limit |
|---|---|---|---|---|
| resistor_ratio (%) | 0.0300 | 0.0251 | 0.0360 | -0.2 to 0.2 |

Each unit of coif_res2to1 is a res_high_po of W = 2.85 um and L = 20 um. The
kit's model gives the unit a body of sheet resistance times squares,
325 ohm x (20 + 0.247) um / 2.849 um = 2309.7 ohm (the model lengthens the
body by 0.247 um and narrows it by 1 nm), and one head of
345.83 ohm um / (2.849 + 0.156) um = 115.1 ohm, so 2424.8 ohm at the
model's 30 C. The body's temperature coefficient of 0.514e-3 /K takes
3.6 ohm off at 27 C, giving 2421.2 ohm. The bench at tt measured
ra = 4871.8 ohm and rb = 9746.5 ohm. Less the wiring that Magic extracted
(5.24 ohm at each port, 18.85 ohm in the one link of a, 17.50 + 16.10 +
17.50 ohm in the three links of b), these are 2 x 2421.2 ohm and
4 x 2421.2 ohm.

The units are identical, so the ratio error is the wiring alone:
(links of b - 2 x links of a - 2 ports) / (2 ra) =
(51.10 - 37.69 - 10.47) ohm / 9743.6 ohm = +0.030 %, against +0.0300 % from
the bench. Mismatch, and the voltage coefficient that the kit does not
model, are not part of this row.

## Switch with half-size dummy

| Row | tt | ss_125c_1v62 | ff_m40c_1v98 | Limit |
|---|---|---|---|---|
| dummy_residual (%) | 1.10 | 1.03 | 1.45 | at most 50 |
| pedestal without dummy (mV) | -3.06 | -2.56 | -3.62 | |
| pedestal with dummy (mV) | +0.034 | +0.026 | +0.053 | |

The hand estimate of the pedestal without the dummy at tt takes the
channel charge and the gate overlap of the two 2/0.15 fingers. With
toxe = 4.148 nm the oxide gives 8.33 fF/um2, so W L Cox = 4 um x 0.15 um x
8.33 fF/um2 = 5.0 fF. An operating point of one finger with 0.5 V on both
sides and 1.8 V on the gate gives Vth = 0.82 V, so the channel holds
5.0 fF x (1.3 - 0.82) V = 2.4 fC, of which half, 1.2 fC, goes to the hold
side. The overlap to the hold side is cgdo x W = 0.245 fF/um x 4 um =
0.98 fF, which couples 0.98 fF x 1.32 V = 1.3 fC while the gate falls from
Vin + Vth to 0, or 1.76 fC over the whole 1.8 V swing. On 1 pF that is
-2.5 mV to -3.0 mV, against -3.06 mV from the bench: the same sign and
within 20 %. The dummy takes back the same channel charge (it is half as
wide and fully on) and its two overlaps to hold, 2 x 0.49 fF, rise by the
full swing, so the first-order residual is zero; the bench leaves 1 % to
1.5 %.

## MiM capacitor

coif_mim1p is 2 x 2 units of cap_mim_m3_1, each 11.2 x 11.2 um, under one
met4 top plate on one met3 bottom plate. The bench drives the top plate with
an AC source of 1 V at 1 MHz and reads the current of the bottom plate,
which is held at ground, so that C = |I| / (2 pi f V). A second copy has both
plates on the source and reads each plate's capacitance to the substrate.
The figures are flat from 1 kHz to 1 GHz.

The figures below come from `signoff sim signoff/coif.toml mim`, run on
2026-12-24 on the working tree of commit 614cbe3 with this bench added, on
the netlist that Magic extracted with the default parasitics ("c"). The
model-only line is the same bench on the schematic
(`signoff sim signoff/coif.toml mim --schematic`, the same day).

| Row | tt | ss_125c_1v62 | ff_m40c_1v98 | Limit |
|---|---|---|---|---|
| mim_cap, cap_error_pct (%) | +8.08 | +21.86 | -4.79 | -5 to 5 |

| Figure | tt | ss_125c_1v62 | ff_m40c_1v98 |
|---|---|---|---|
| cap_pf, bench, extracted (pF) | 1.0808 | 1.2186 | 0.9521 |
| cap_pf, bench, schematic (pF) | 1.0306 | 1.1684 | 0.9019 |
| four units of the kit's model, hand (pF) | 1.0306 | 1.1684 | 0.9019 |
| the same plus Magic's met4-over-met3 overlap, hand (pF) | 1.0774 | 1.2152 | 0.9487 |
| bottom_parasitic_ff, bench (fF) | 12.21 | 12.21 | 12.21 |
| met3 plate to substrate, hand (fF) | 11.33 | 11.33 | 11.33 |
| top_parasitic_ff, bench (fF) | 2.56 | 2.56 | 2.56 |

The kit's capacitor corners alone span 0.902 pF to 1.168 pF, a ratio of
1.295, while a window of plus or minus 5 % spans a ratio of 1.105, so no size
of the array could hold the row at both ss_125c_1v62 and ff_m40c_1v98. The
row mim_cap therefore holds the drawing to the 1 pF asked for at tt only
(`corners = ["tt"]`, with that reason in `signoff/coif.toml`). It still
misses there, by +8.08 %, because the extraction counts 42.2 fF twice (next
section). The row is listed in `signoff/pending` with a reason that starts
with "tool:". In its place `tests/test_mim.py` simulates the schematic of
coif_mim1p at the three corners against the hand figures of the table below
(within 0.5 %) and holds the hand figure at tt, 1.0306 pF, to within 5 % of
1 pF.

### Capacitance between the plates

The kit's model of sky130_fd_pr__cap_mim_m3_1
(`sky130A/libs.tech/combined/continuous/models_capacitors.spice`) is one
capacitor of ca (w + dw) (l + dw). It has no perimeter coefficient of its
own, and dw plays that part (ca dw / 2 per um of edge). Each corner takes ca
and dw from its capacitor corner, with corner_factor = 1 as signoff sets it:

| Corner | Kit's cap corner (file under `sky130A/libs.tech/combined/continuous/`) | ca (fF/um2) | dw (um) | One unit (fF) | Four units (pF) |
|---|---|---|---|---|---|
| tt | `parameters_cap_nom.spice` | 2.000 | 0.150 | 257.6 | 1.0306 |
| ss_125c_1v62 | `parameters_cap_high.spice` | 2.230 | 0.245 | 292.1 | 1.1684 |
| ff_m40c_1v98 | `parameters_cap_low.spice` | 1.780 | 0.055 | 225.5 | 0.9019 |

At tt one unit is 2.000 fF/um2 x 11.35 um x 11.35 um = 257.6 fF. The bench on
the schematic gives the same figures. The kit also lists an area and a
perimeter coefficient, camimc and cpmimc, in
`sky130A/libs.tech/combined/rescap/res_*__cap_*__lin.spice` (2.00 fF/um2 and
0.19 fF/um at typical, 2.231 and 0.35 at high, 1.778 and 0.03 at low). The
model does not use them. With them, Ca x 4 x 125.44 um2 + Cp x 4 x 44.8 um
gives 1.0376, 1.1822 and 0.8975 pF, within 1.2 % of the model.

The extracted netlist adds 50.2 fF between the plates. The extraction section
of Magic's technology file (`sky130A/libs.tech/magic/sky130A.tech`) places the
MiM layer on a plane after metal5, so capm does not shield the met3 plate
from met4. The metal4-to-metal3 overlap of 84.03 aF/um2 therefore applies
over the whole 23.6 x 23.6 um top plate, 556.96 um2 x 84.03 aF/um2 =
46.8 fF. Of this, 42.2 fF lies over the four capm units, whose capacitance
the kit's model already holds, so the extracted figure counts it twice. The
hand figures above add the 46.8 fF to the model and agree with the bench
within 0.4 % at every corner. The remaining 3.4 fF is edge coupling (the top
plate's edges over the met3 rim, and the top plate to the bottom plate's met4
strip 0.735 um away), which the hand figure leaves out.

### Bottom plate to substrate

The bottom plate is one met3 rectangle, the capm array grown by capm.3 and
joined to the via3 column at the right. In the built GDS it runs from
-0.14 um to 24.69 um and from -0.14 um to 23.74 um, 24.83 x 23.88 um, so
592.94 um2 with 97.42 um of edge. The nominal extraction style of
`sky130A/libs.tech/magic/sky130A.tech` gives metal3 12.37 aF/um2 to the
substrate and 40.99 aF/um of fringe, so 7.33 fF + 3.99 fF = 11.33 fF, against
12.21 fF from the bench (7 % lower). The hand figure leaves out the fringe of
the bottom plate's met4 strip, 47.7 um of edge at 36.68 aF/um, at most
1.75 fF where nothing shields it, which covers the difference. The top
plate's 2.56 fF is met4 fringe alone, because met3 lies under all of it.

In the extracted netlist the substrate is a node of its own, tied to
ground through 1 milliohm, so the bench reads it at ground. signoff extracts
once, in the nominal style, so this figure is the same at every corner. The
kit's high- and low-capacitance styles in the same file (metal3 16.3 and
10.2 aF/um2, fringe 47.38 and 36.05 aF/um) would give 14.28 fF and 9.56 fF.
