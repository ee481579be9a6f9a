coif mirror: 1:4 ratio error at 10 uA
* The output is held at the diode voltage by a unity-gain source, so the
* error is that of the layout alone, not of the output conductance.

Xdut ref out vss coif_mirror

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ref 10u
ehold held 0 ref 0 1
vmeasure held out 0

.options abstol=1e-15
.control
op
let error_pct = (i(vmeasure) / (4 * 10e-6) - 1) * 100
print error_pct
.endc
.end
