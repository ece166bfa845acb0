* maasigmadelta macro: modulator and wake-up sequencer
* The deck includes the sequencer's subcircuit: spice/wakeup_cosim.spice, or the gate-level
* netlist build/synth/wakeup.spice (make seq-netlist) where its supply current counts.
.include modulator.spice
.include por.spice

.subckt macro inp inn vrefp vrefn vcm vcmi clk pd bit ready vdd vss

* Wake-up sequencer and its output buffers
Xseq clk pd por rst_drive ready_drive vdd vss wakeup
Xreadybuf ready ready_drive vdd vss sg13g2_buf_1
Xrstbuf rst rst_drive vdd vss sg13g2_buf_2

* Power-on pulse, clears the sequencer while the supply ramps
Xpor por vdd vss por
XWpor por vss cparasitic c=20f

Xmod inp inn vrefp vrefn vcm vcmi clk pd rst bit vdd vss modulator
XWready ready vss cparasitic c=20f
XWrst rst vss cparasitic c=40f
.ends macro
