* sg13_lv transmission gate
.subckt tgate a b en enb vdd vss wn=2u wp=4u
XN a en b vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/2u+0.5))}
XP a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/2u+0.5))}
.ends tgate
