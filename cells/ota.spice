.subckt ota vdd vss inp inn outp outn cmc ib

* pmos reference
* ib is pulled from the foot of the 60k resistor, so the pin itself is the pmos cascode bias,
* 0.6 V under vbp. The chain ib, vbp, vbn, vbnc has no loop, so no start-up circuit is needed.
xmp_ref pref vbp vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xmp_refc vbp ib pref vdd sg13_hv_pmos w=4u l=0.5u ng=1
xr_p vbp ib vss rppd w=0.5u l=116u b=0

* tail reference
* a plain diode at l=2u, whose vds sits mid-range of the tail's 0.55 to 0.9 V
xmp_tref ptr vbp vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xmp_trefc vbn ib ptr vdd sg13_hv_pmos w=4u l=0.5u ng=1
xmn_tref vbn vbn vss vss sg13_hv_nmos w=5u l=2u ng=1

* nmos cascode bias, 5 uA
* sinks sit at the vds of xmn_ref (about 0.4 V), as do the cmfb load replicas
xmp_nref pnr vbp vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xmp_nrefc vbnc ib pnr vdd sg13_hv_pmos w=2u l=0.5u ng=1
xr_n vbnc nrc vss rppd w=0.5u l=194u b=0
xmn_refc nrc vbnc nref vss sg13_hv_nmos w=1u l=0.6u ng=1
xmn_ref nref nrc vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1

* input pair and tail
* 100 uA each at gm/id 12, gm 1.2 mS, cgg 65 fF
xmn_inp foldn inp tail vss sg13_hv_nmos w=48u l=0.6u ng=8
xmn_inn foldp inn tail vss sg13_hv_nmos w=48u l=0.6u ng=8
xmn_tail tail vbn vss vss sg13_hv_nmos w=100u l=2u ng=20

* folding sources, 19 units of 10 uA
xmp_srcp foldp vbp vdd vdd sg13_hv_pmos w=76u l=0.5u ng=19
xmp_srcn foldn vbp vdd vdd sg13_hv_pmos w=76u l=0.5u ng=19

* pmos cascodes, 90 uA
xmp_casp outp ib foldp vdd sg13_hv_pmos w=36u l=0.5u ng=9
xmp_casn outn ib foldn vdd sg13_hv_pmos w=36u l=0.5u ng=9

* nmos cascodes and sinks
* sinks are three times the cmfb load, narrow to keep the cmc pole up
xmn_casp outp vbnc sinkp vss sg13_hv_nmos w=18u l=0.6u ng=9
xmn_casn outn vbnc sinkn vss sg13_hv_nmos w=18u l=0.6u ng=9
xmn_sinkp sinkp cmc vss vss sg13_hv_nmos w=27u l=0.6u ng=9
xmn_sinkn sinkn cmc vss vss sg13_hv_nmos w=27u l=0.6u ng=9

* wire loads
xw_foldp foldp vss cparasitic c=10f
xw_foldn foldn vss cparasitic c=10f
xw_outp outp vss cparasitic c=15f
xw_outn outn vss cparasitic c=15f
xw_tail tail vss cparasitic c=5f

.ends ota
