coif resistors: ratio error of the 2:1 pair
* Each resistor is driven by 1 V with its far end held at ground through a
* current meter; the substrate is vss. ratio = rb / ra = i(va) / i(vb).

Xdut an ap bn bp vss coif_res2to1

vdd vdd 0 {vdd}
vss vss 0 0
vforce force 0 1
vdrivea force ap 0
vdriveb force bp 0
va an 0 0
vb bn 0 0

.control
op
let ra_ohm = 1 / i(va)
let rb_ohm = 1 / i(vb)
let ratio_error_pct = (rb_ohm / ra_ohm / 2 - 1) * 100
print ra_ohm rb_ohm ratio_error_pct
.endc
.end
