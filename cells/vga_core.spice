.subckt vga_core vdd vss iref vc code3 code2 code1 code0 inp inn outp outn

* the converter and the bias lead, as in the trim search, so that a mismatch
* sample draws the same devices for both: keep them first and in this order
xconv vdd vss vc code3 code2 code1 code0 ib_conv iexp i0 converter
xbias vdd vss iref vcm ib_conv ib_gc ib_ota ib_cmfb ib_ofs bias

* signal path
xgc vdd vss inp inn iexp i0 ib_gc sump sumn gain_cell
xota vdd vss sump sumn outp outn cmc ib_ota ota
xcmfb vdd vss outp outn vcm cmc ib_cmfb cmfb
xfb outp outn sump sumn vss feedback

* output offset loop
xofs vdd vss outp outn vcm sump sumn ib_ofs offset_loop

* wire loads
xwiexp iexp vss cparasitic c=30f
xwi0 i0 vss cparasitic c=30f
xwibc ib_conv vss cparasitic c=20f
xwibg ib_gc vss cparasitic c=20f
xwibo ib_ota vss cparasitic c=20f
xwibm ib_cmfb vss cparasitic c=20f
xwibf ib_ofs vss cparasitic c=20f
xwvcm vcm vss cparasitic c=20f
xwcmc cmc vss cparasitic c=10f
xwsump sump vss cparasitic c=15f
xwsumn sumn vss cparasitic c=15f
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
.ends vga_core
