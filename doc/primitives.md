# Reference primitives: measured figures

The figures below come from `bash .ci/run` on a fresh clone of commit
72e9278 (2026-12-23), which ran `signoff run signoff/coif.toml` whole. Each
figure is measured on the netlist that Magic extracted with wire resistance
(`parasitics = "rc"`), with reltol = 1e-4.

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
