* Wake-up sequencer, Verilator model through d_cosim (make cosim)
.subckt wakeup clk pd por rst ready vdd vss
Ain [por pd clk] [dpor dpd dclk] seq_in
Acosim [dpor dpd dclk] [dready drst] seq_cosim
Aout [dready drst] [ready rst] seq_out

.model seq_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/wakeup.so"
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.ends wakeup
