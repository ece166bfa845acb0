* Transient tolerances of the whole-macro benches (mod_dc, wake, powerdown)
* A charge tolerance of 1e-12 lets the step grow on the fF nodes of the clock generator's delay
* chains; ngspice sets trtol to 1 whenever XSPICE devices are present. reltol stays at the
* project's 1e-4: at 1e-3 the runs at slow and fast stopped with 'timestep too small' once in
* every 40 to 130 cycles. gmin of 1e-11 (100 GOhm across each junction) is kept from the same search.
.option reltol=1e-4 chgtol=1e-12 gmin=1e-11
