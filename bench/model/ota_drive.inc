* OTA core output current against differential input, outputs held at vcm, for the model's slew rate
* The deck that includes this body feeds ib from the bias cell.

.param vcm=0.55 vcmi=0.5

Vdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}

* Static phase 2, reset off
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* Inputs at vcmi +- vid/2; outputs and sense pins held at vcm, their currents read in the sources
Vicm icm 0 {vcmi}
Vinp inp icm dc 0
Einn inn icm inp icm -1
Voutp vcm outp 0
Voutn vcm outn 0
Xcore inp inn outp outn outp outn vcm ib ph1 ph1b ph2 ph2b rst rstb vdd 0 ota_core

* cmc is found so that the two outputs draw no common-mode current
* At 85 C leakage moves cmc up to 0.3 V away from its source through 1 GOhm, hence the wide search.
Vholdc holdc 0 0.4
Rholdc holdc xcore.cmc 1g

.control
let lo = -0.5
let hi = 1.5
repeat 32
  let vc = (lo + hi) / 2
  alter vholdc dc = vc
  op
  if i(voutp) + i(voutn) > 0
    let hi = vc
  else
    let lo = vc
  end
end
alter vholdc dc = vc
print vc

* vid is half the sweep, so the differential input runs from -0.6 to 0.6 V
dc vinp -0.3 0.3 2m
let drive = (i(voutp) - i(voutn)) / 2
let vid = 2 * v(inp, icm)
wrdata ota_drive.txt drive
quit
.endc
