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
