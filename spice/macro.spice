* maasigmadelta macro: modulator and wake-up sequencer
.include modulator.spice
.include por.spice

.subckt macro inp inn vrefp vrefn vcm vcmi clk pd bit ready vdd vss

* Wake-up sequencer, Verilator model through d_cosim
Aseqin [por pd clk] [dpor dpd dclk] seq_in
Aseq [dpor dpd dclk] [dready drst] seq_cosim
Aseqout [dready drst] [ready_drive rst_drive] seq_out
Xreadybuf ready ready_drive vdd vss sg13g2_buf_1
Xrstbuf rst rst_drive vdd vss sg13g2_buf_2

* Power-on pulse, clears the sequencer while the supply ramps
Xpor por vdd vss por
XWpor por vss cparasitic c=20f

Xmod inp inn vrefp vrefn vcm vcmi clk pd rst bit vdd vss modulator
XWready ready vss cparasitic c=20f
XWrst rst vss cparasitic c=40f

.model seq_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/wakeup.so"
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.ends macro
