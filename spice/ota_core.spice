* OTA core: the OTA with its switched-capacitor CMFB
.include ota_params.spice
.include ota.spice
.include cmfb.spice

.subckt ota_core inp inn outp outn vcm ib ph1 ph1b ph2 ph2b vdd vss
Xota inp inn outp outn cmc vbcm ib vdd vss ota
Xcmfb outp outn cmc vbcm vcm ph1 ph1b ph2 ph2b vdd vss cmfb
.ends ota_core
