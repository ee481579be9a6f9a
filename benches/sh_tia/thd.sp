sh_tia hold-mode THD: full-scale sine, held output sampled 450 ns after each hold edge
* fs = 1 MHz, fin = cycles/64 MHz (7/64 unless --at sets cycles), 1.2 Vppd
* at the output (input 1.2 V peak differential, gain -0.5), 5 pF per side.
* trk is high (track) for the first microsecond, so the run starts from the
* track operating point; its falling edges (hold) cross vdd/2 at 1 us, 2 us,
* ... The first two periods settle the loop; the held differential output is
* then sampled 450 ns after each hold edge from 2 us on, for `periods`
* periods (64 in CI, 256 in make full). The samples go to held.txt in the
* run folder, one "held = value" line each, after the lines "periods = N"
* and "cycles = C"; benches/measure/thd.py reads the tone from there.

.param periods = 64
.param cycles = 7
.param fin = {cycles / 64 * 1e6}

Xdut vdd vss vip vin vop von trk ibias sh_tia

vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 10u
vip vip 0 sin({vdd / 2} 0.6 {fin})
vin vin 0 sin({vdd / 2} -0.6 {fin})
vtrk trk 0 pulse({vdd} 0 999.5n 1n 1n 499n 1u)
cp vop 0 5p
cn von 0 5p
vperiods nperiods 0 {periods}
vcycles ncycles 0 {cycles}

.control
set numdgt = 12
op
let tstop = (v(nperiods) + 1.5) * 1u
* a variable, unlike a vector, is still seen in the plot that tran makes
set periods = "$&v(nperiods)"
set cycles = "$&v(ncycles)"
* only the outputs are kept: the record of every node would take 1 GB
save vop von
tran 2n $&tstop 0 2n
let vd = v(vop) - v(von)
echo "periods = $periods" > held.txt
echo "cycles = $cycles" >> held.txt
let k = 0
while k < $periods
  let ts = (k + 2) * 1u + 450n
  meas tran held find vd at=$&ts
  print held >> held.txt
  let k = k + 1
end
.endc
.end
