* OTA core: the OTA with its switched-capacitor CMFB
* The CMFB senses on its own pins, which the integrator joins to the outputs, so that a bench can
* break both loops between them.
.include ota_params.spice
.include ota.spice
.include cmfb.spice

.subckt ota_core inp inn outp outn sensep sensen vcm ib ph1 ph1b ph2 ph2b rst rstb vdd vss
Xota inp inn outp outn cmc vbcm ib vdd vss ota
Xcmfb sensep sensen cmc vbcm vcm ph1 ph1b ph2 ph2b rst rstb vdd vss cmfb
.ends ota_core
