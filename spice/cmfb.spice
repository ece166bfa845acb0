* Switched-capacitor common-mode feedback
.subckt cmfb sensep sensen cmc vbcm vcm ph1 ph1b ph2 ph2b rst rstb vdd vss

* sense capacitors, about 1.25 pF each, are also the OTA's compensation load
* Each sits behind about 375 Ohm, whose zero near 350 MHz buys phase in the lightly loaded phases.
* At 1.5 pF the first integrator settled in 23 ns at slow. At 1 pF the extracted core kept only 58
* degrees of differential margin at fast.
Xsense_p platep cmc cap_cmim w=28.8u l=28.8u
Xsense_n platen cmc cap_cmim w=28.8u l=28.8u
Xzero_p sensep platep vss rppd w=2u l=2.75u
Xzero_n sensen platen vss rppd w=2u l=2.75u

* refresh capacitors, about 150 fF each, an eighth of the sense capacitors
Xrefresh_p topp botp cap_cmim w=9.8u l=9.8u
Xrefresh_n topn botn cap_cmim w=9.8u l=9.8u

* phase 1: charge to vcm - vbcm, small gates since the refresh only trims the charge
Xs1_tpn topp ph1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xs1_tpp topp ph1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xs1_bpn botp ph1 vbcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xs1_bpp botp ph1b vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xs1_tnn topn ph1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xs1_tnp topn ph1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xs1_bnn botn ph1 vbcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xs1_bnp botn ph1b vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* phase 2: in parallel with the sense capacitors
* The sense-side gates are 8/16 um: smaller ones, in their mid-rail dead zone at slow, left a 30 ns tail
* on the integrator's settling.
Xs2_tpn topp ph2 sensep vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xs2_tpp topp ph2b sensep vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xs2_bpn botp ph2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xs2_bpp botp ph2b cmc vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xs2_tnn topn ph2 sensen vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xs2_tnp topn ph2b sensen vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xs2_bnn botn ph2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xs2_bnp botn ph2b cmc vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* reset refresh, four times the normal share
* While rst is high a 450 fF pair joins the refresh capacitors, so each cycle corrects about 30% of the
* common-mode error instead of 9%. The power-down state leaves the outputs 0.3 V to 0.4 V off, and the
* normal share alone was still 40 to 70 mV off when ready rose. Outside reset the pair is held at
* vcm - vbcm, because a floating pair upset the operating point of the OTA benches. The pair has its own
* 4/8 um phase 1 gates at vcm, which sits in the mid-rail dead zone at slow. Wider refresh gates did the
* same job but put their charge injection on the 150 fF refresh capacitors in every cycle.
Xboost_p boostp boostbp cap_cmim w=17.2u l=17.2u
Xboost_n boostn boostbn cap_cmim w=17.2u l=17.2u
Xs1_xpn boostp ph1 vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xs1_xpp boostp ph1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xs1_ypn boostbp ph1 vbcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xs1_ypp boostbp ph1b vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xs1_xnn boostn ph1 vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xs1_xnp boostn ph1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xs1_ynn boostbn ph1 vbcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xs1_ynp boostbn ph1b vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xjoin_tpn boostp rst topp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xjoin_tpp boostp rstb topp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xjoin_bpn boostbp rst botp vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xjoin_bpp boostbp rstb botp vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xjoin_tnn boostn rst topn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xjoin_tnp boostn rstb topn vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xjoin_bnn boostbn rst botn vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xjoin_bnp boostbn rstb botn vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xhold_tpn boostp rstb vcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xhold_tpp boostp rst vcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xhold_bpn boostbp rstb vbcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xhold_bpp boostbp rst vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xhold_tnn boostn rstb vcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xhold_tnp boostn rst vcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xhold_bnn boostbn rstb vbcm vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xhold_bnp boostbn rst vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

.ends cmfb
