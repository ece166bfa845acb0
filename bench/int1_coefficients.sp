* First integrator network's loop coefficients, with ideal sources and an ideal virtual ground

.param vcm=0.55 vcmi=0.5 vref=0.5

Vdd vdd 0 {vdd}

* phase 2 with dacp high, every gate held at its level
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph1d ph1d 0 0
Vph1db ph1db 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vph2d ph2d 0 {vdd}
Vph2db ph2db 0 0
Vdacp dacp 0 {vdd}
Vdacpb dacpb 0 0
Vdacn dacn 0 0
Vdacnb dacnb 0 {vdd}
Vrsti rsti 0 0
Vrstib rstib 0 {vdd}

* vrefp reaches Cs1 on the a side, vrefn on the b side, and vcm both Cr
Vrefp vrefp 0 dc {vcm+vref/2} ac 0
Vrefn vrefn 0 dc {vcm-vref/2} ac 0
Vvcm vcm 0 dc {vcm} ac 0
Vvcmi vcmi 0 {vcmi}
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Vx2p x2p 0 {vcm}
Vx2n x2n 0 {vcm}

Xdut inp inn x2p x2n vrefp vrefn vcm vcmi suma sumb x1p x1n
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int1_network

* Ideal amplifiers hold each summing node at vcmi. The 1 GOhm sets their DC level and moves the
* 1 MHz ratio by less than 1e-4.
Vout out_cm 0 {vcm}
Eouta x1p out_cm vcmi suma 1e6
Eoutb x1n out_cm vcmi sumb 1e6
Rdca x1p suma 1g
Rdcb x1n sumb 1g

.control
alter @vrefp[acmag] = 1
ac lin 1 1meg 1meg
let sampling_a = mag(v(x1p))
print sampling_a
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 1
ac lin 1 1meg 1meg
let sampling_b = mag(v(x1n))
print sampling_b
alter @vrefn[acmag] = 0
alter @vvcm[acmag] = 1
ac lin 1 1meg 1meg
let resonator_a = mag(v(x1p))
let resonator_b = mag(v(x1n))
print resonator_a resonator_b
quit
.endc

.end
