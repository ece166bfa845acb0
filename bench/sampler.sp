* First integrator sampling a 250 kHz tone, per-cycle increments for their distortion
.control
let split = 0
.endc

.include sampler.inc
.end
