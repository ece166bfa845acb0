* First integrator's sampling apart from its transfer: the voltage across Cs1 as phase 1 ends beside x1
* The post script reads the voltage across Cs1 before phase 1 ends. Once the top plates float, the input
* gates' charge injection moves both plates, and the voltage between them no longer gives the charge.
.save v(xint1.xnetwork.ta) v(xint1.xnetwork.tb) v(xint1.xnetwork.ba) v(xint1.xnetwork.bb)

.control
let split = 1
.endc

.include sampler.inc
.end
