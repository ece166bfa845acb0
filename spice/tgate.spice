* sg13_lv transmission gate
* Fingers of about 2 um, with a and b taking turns on the diffusions, so each end gets half of the
* diffusion area and perimeter (outer ends 0.34 um long, shared ones 0.38 um, as the kit's layout has them).
.subckt tgate a b en enb vdd vss wn=2u wp=4u
.param ngn={max(1, floor(wn/2u+0.5))} ngp={max(1, floor(wp/2u+0.5))}
.param jan={wn/ngn*(0.68u+(ngn-1)*0.38u)/2} jpn={(wn/ngn*(ngn+1)+0.68u+(ngn-1)*0.38u)}
.param jap={wp/ngp*(0.68u+(ngp-1)*0.38u)/2} jpp={(wp/ngp*(ngp+1)+0.68u+(ngp-1)*0.38u)}
XN a en b vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} as={jan} ad={jan} ps={jpn} pd={jpn}
XP a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={jap} ad={jap} ps={jpp} pd={jpp}
.ends tgate
