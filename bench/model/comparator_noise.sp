* StrongARM comparator held in evaluation at its balance point, for the model's noise estimate
* With clk held high and both inputs at vcm the operating point is the latch's metastable one.
* ngspice's devices are silent in transient, so the noise that the comparator adds to a decision is
* estimated from .noise at this point, referred to the input and integrated up to half the clock.

.param vcm=0.55

Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vrst rst 0 0
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 {vcm}
Xdut inp inn clk rst q qb vdd 0 comparator
.nodeset v(xdut.outp)={vdd/2} v(xdut.outn)={vdd/2}

.control
op
print v(xdut.outp) v(xdut.outn)
noise v(xdut.outp, xdut.outn) vinp dec 20 1k 8meg 1
setplot noise2
let comparator_noise_uv = inoise_total * 1e6
print comparator_noise_uv
quit
.endc
.end
