* Strobe to delayed phase 2: the time that the comparator's bit has to settle
* The clock generator drives both integrator networks, whose analog nodes are held by sources.
.option klu rshunt=1e10

.param vcm=0.55 vcmi=0.5 vref=0.5
.param period=62.5n cycles=4

Vdd vdd 0 {vdd}
Vdrv drv 0 {vdd}
Vrp vrefp 0 {vcm+vref/2}
Vrn vrefn 0 {vcm-vref/2}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}

* Clock, enable and a bit that alternates, changing 8 ns into phase 1
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Xclkbuf clk clk_src drv 0 sg13g2_buf_4
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
Xenbuf en en_src drv 0 sg13g2_buf_1
Vrst rst 0 0
Vbit bit_src 0 pulse(0 {vdd} 8n 100p 100p {period-100p} {2*period})
Xbitbuf bit bit_src drv 0 sg13g2_buf_1

Xclock clk en bit rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb cmp rsti rstib vdd 0 clockgen

* Loads: both networks, held at their working levels
Xint1 vcm vcm vcm vcm vrefp vrefn vcm vcmi vcmi vcmi vcm vcm
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int1_network
Xint2 vcm vcm vrefp vrefn vcm vcmi vcmi vcmi vcm vcm
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rsti rstib vdd 0 int2_network

* Phase wiring, as the modulator estimates it
XWph1 ph1 0 cparasitic c=60f
XWph1b ph1b 0 cparasitic c=60f
XWph1d ph1d 0 cparasitic c=60f
XWph1db ph1db 0 cparasitic c=60f
XWph2 ph2 0 cparasitic c=60f
XWph2b ph2b 0 cparasitic c=60f
XWph2d ph2d 0 cparasitic c=60f
XWph2db ph2db 0 cparasitic c=60f
XWdacp dacp 0 cparasitic c=40f
XWdacpb dacpb 0 cparasitic c=40f
XWdacn dacn 0 cparasitic c=40f
XWdacnb dacnb 0 cparasitic c=40f

.tran 0.1n {cycles*period}
.save v(cmp) v(ph2d)

* the strobe at about 127 ns, past the reset latch, and the next rise of ph2d
.meas tran strobe when v(cmp)={vdd/2} rise=1 td=100n
.meas tran phase2_delayed when v(ph2d)={vdd/2} rise=1 td=130n
.meas tran window_ns param='(phase2_delayed - strobe) * 1e9'

.end
