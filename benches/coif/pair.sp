coif pair: input-referred systematic offset
* Both drains are held at one voltage and the tail is an ideal 10 uA sink.
* The offset is the differential gate voltage (ga - gb) at which the two
* drain currents are equal.

Xdut da db ga gb s vss coif_pair

vdd vdd 0 {vdd}
vss vss 0 0
vdrain drain 0 {vdd - 0.4}
vma drain da 0
vmb drain db 0
itail s vss 10u

* gates at mid-supply, split by vid
vcm cm 0 {vdd / 2}
vid id 0 0
ega ga cm id 0 0.5
egb gb cm id 0 -0.5

.options abstol=1e-15
.control
* find the balance point on a fine sweep
dc vid -1m 1m 1u
let imbalance = i(vma) - i(vmb)
meas dc vos when imbalance=0
let offset_uv = vos * 1e6
print offset_uv
.endc
.end
