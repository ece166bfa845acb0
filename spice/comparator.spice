* StrongARM comparator with NAND SR latch

.subckt comparator inp inn clk rst q qb vdd vss

* input pair and tail
* Each side is two units of two 1 um fingers with a shared drain, one unit in each row of a
* cross-coupled quad. Drain and source areas are those of the drawn units.
xm1 dp inp tail vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.36p pd=5.52u ps=10.72u $ 2 um2 for about 4 mV offset sigma, 20 fF input
xm2 dn inn tail vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.36p pd=5.52u ps=10.72u $ matches xm1
xm0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ short, so the pair fires fast at slow

* cross-coupled pair
* outn falls when inp is above inn.
xm3 outn outp dp vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half the pair width, l above minimum for matching
xm4 outp outn dn vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm3
xm5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ regenerates to full swing
xm6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm5

* precharge while clk is low
xm7 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets in well under a half period
xm8 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm9 dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm10 dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverters, equal loads on both sides
xm11 set outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on outn
xm12 set outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm13 clr outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same load on outp
xm14 clr outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* rst gating, setb = nand(set, rstn) and clrb = nand(clr, vdd)
xm15 rstn rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
xm16 rstn rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm17 setb set sx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the width
xm18 sx rstn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm19 setb set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm20 setb rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm21 clrb clr cx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirrors the setb gate
xm22 cx vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm23 clrb clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SR latch, q = nand(setb, qb) and qb = nand(clrb, q, rstn)
* rst high forces qb high and, with setb held high, q low.
xm24 q setb qx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the clock generator and pin buffer inputs
xm25 qx qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm26 q setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm27 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm28 qb clrb qy vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three in series, 1.5 times the width
xm29 qy q qz vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm30 qz rstn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm31 qb clrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm32 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm33 qb rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends comparator
