coif switch: pedestal with the half-size dummy over the pedestal without it
* Both switches sample one 0.5 V input onto 1 pF. clk falls at 30 ns in
* 100 ps; clkb, its complement, follows one inverter delay (50 ps) later.
* The pedestal is the held error (hold - in) 10 ns after the edge less the
* error 1 ns before it, taken as a difference so that the measures keep
* their digits.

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
let errordummy = (v(helddummy) - v(in)) * 1e3
let errorplain = (v(heldplain) - v(in)) * 1e3
meas tran dummy_before find errordummy at=29n
meas tran dummy_after find errordummy at=40n
meas tran plain_before find errorplain at=29n
meas tran plain_after find errorplain at=40n
let pedestal_dummy_mv = dummy_after - dummy_before
let pedestal_plain_mv = plain_after - plain_before
let residual_pct = 100 * abs(pedestal_dummy_mv) / abs(pedestal_plain_mv)
print pedestal_dummy_mv pedestal_plain_mv residual_pct
.endc
.end
