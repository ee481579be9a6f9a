coif switch: pedestal with the half-size dummy over the pedestal without it
* Both switches sample one 0.5 V input onto 1 pF. clk falls at 30 ns in
* 100 ps; clkb, its complement, follows one inverter delay (50 ps) later.
* The pedestal is the held voltage 10 ns after the edge less the voltage
* 1 ns before it.

Xdummy in helddummy clk clkb vss coif_switch
Xplain in heldplain clk vss coif_switch_nodummy

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 0.5
cdummy helddummy 0 1p
cplain heldplain 0 1p
vclk clk 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vclkb clkb 0 pwl(0 0 30.05n 0 30.15n {vdd})

.control
tran 5p 40n
meas tran dummy_before find v(helddummy) at=29n
meas tran dummy_after find v(helddummy) at=40n
meas tran plain_before find v(heldplain) at=29n
meas tran plain_after find v(heldplain) at=40n
let pedestal_dummy_mv = (dummy_after - dummy_before) * 1e3
let pedestal_plain_mv = (plain_after - plain_before) * 1e3
let residual_pct = 100 * abs(pedestal_dummy_mv) / abs(pedestal_plain_mv)
print pedestal_dummy_mv pedestal_plain_mv residual_pct
.endc
.end
