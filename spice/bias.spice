* Constant-gm bias with start-up and power-down

.subckt bias pd ib1 ib2 vdd vss

* power-down inverter
xpdn_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum size
xpdn_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* beta multiplier, 5 uA a branch at typical
* The wide side has eight times the fingers, so K = 8. Its source sits above the
* substrate, and body effect adds to the drop across rdeg.
xna vnb vnb vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ moderate inversion at 5 uA, long for low supply sensitivity
xnb vpb vnb deg vss sg13_lv_nmos w=64u l=1u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ eight times xna
xpa vnb vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ unit of the PMOS mirror
xpb vpb vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ unit
xrdeg degr vss vss rppd w=1u l=68u b=0 $ about 17.7 kOhm, sets 5 uA at typical

* outputs, 10 uA and 5 uA
xout1 ib1 vpb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ two units
xout2 ib2 vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ one unit

* start-up
* A weak pull-up holds su high until vnb rises, and the injector pulls vpb
* down into vnb meanwhile. Once the core runs, xsense holds su low and the
* injector's gate sits below its source. The pull-up draws about 0.6 uA.
xsup su pd vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weakest device the models allow
xsense su vnb vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ copy of xna, sinks far more than xsup gives
xinject vpb su vnb vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong enough to pull vpb well below the xpb diode

* power-down clamps
* xnb leaks about 10 nA/um at fast and 85 C with vpb at vdd (long NMOS devices
* leak more than short ones in this kit), so a switch under it opens rdeg.
xopen deg pdb degr vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ about 1 % of rdeg when on
xoffp vpb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clamps only, no current in either state
xoffn vnb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffs su pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff1 ib1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff2 ib2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
xw1 vpb vss cparasitic c=10f
xw2 vnb vss cparasitic c=5f
xw3 deg vss cparasitic c=3f
xw5 degr vss cparasitic c=2f
xw4 su vss cparasitic c=2f

.ends bias
