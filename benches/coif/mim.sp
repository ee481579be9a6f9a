coif mim: capacitance of the 1 pF MiM and its plates to substrate
* One AC source of 1 V at 1 MHz, where the figures are flat, drives two
* copies. Xcap has its top plate driven and its bottom plate held at ground
* through a current meter, so that meter reads the capacitance between the
* plates alone. Xsub has both plates on the source, so each meter reads the
* capacitance of its own plate to the substrate (ground). C = |I| / (2 pi f V).

Xcap top bottom coif_mim1p
Xsub subtop subbottom coif_mim1p

vdrive drive 0 dc 0 ac 1
vtop drive top 0
vbottom bottom 0 0
vsubtop drive subtop 0
vsubbottom drive subbottom 0

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cap_pf = abs(i(vbottom)) / omega * 1e12
let cap_error_pct = 100 * (cap_pf - 1)
let bottom_parasitic_ff = abs(i(vsubbottom)) / omega * 1e15
let top_parasitic_ff = abs(i(vsubtop)) / omega * 1e15
print cap_pf cap_error_pct bottom_parasitic_ff top_parasitic_ff
.endc
.end
