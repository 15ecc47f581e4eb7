.subckt offset_loop vdd vss outp outn vcm sump sumn ib

* bias
xpref ib ib pref vdd sg13_hv_pmos w=4u l=4u $ 10 ua, one return unit
xrpref vdd pref vss rppd w=0.5u l=117u b=0 $ 60 kohm, 0.6 v like the returns
xpnref nref ib pnref vdd sg13_hv_pmos w=2u l=4u $ one return unit, 5 ua
xrpnref vdd pnref vss rppd w=0.5u l=234u b=0 $ 120 kohm
xnref nref nref vss vss sg13_hv_nmos w=8u l=4u $ 5 ua, vov near 0.2 v for the tails' headroom

* integrator
* the plus side's capacitor is split between the supplies, so that it follows vdd/2 as
* the ota output does. to vss alone, a supply ramp slewed the output into the clamp.
xrinp outp minus vss rppd w=0.5u l=1090u b=0 $ 560 kohm, with 2 pf a 142 khz unity gain
xrinn outn plus vss rppd w=0.5u l=1090u b=0
xcint minus drive cap_cmim w=36.5u l=36.5u $ 2 pf, bottom plate on the ota output
xcrefh plus vdd cap_cmim w=25.8u l=25.8u $ 1 pf
xcrefl plus vss cap_cmim w=25.8u l=25.8u $ 1 pf

xotail otail nref vss vss sg13_hv_nmos w=8u l=4u $ 5 ua
xinp mirror plus otail vss sg13_hv_nmos w=20u l=4u $ 80 um2, its offset reaches the output one for one
xinm drive minus otail vss sg13_hv_nmos w=20u l=4u
xload mirror mirror vdd vdd sg13_hv_pmos w=4u l=8u $ vov near 0.4 v, low gm against the pair
xloado drive mirror vdd vdd sg13_hv_pmos w=4u l=8u

* clamp, about one threshold either side of vcm
xclampn vdd vcm drive vss sg13_hv_nmos w=2u l=1u $ off within 0.8 v of vcm
xclampp vss vcm drive drive sg13_hv_pmos w=2u l=1u $ own well

* filter, cap to vcm so that the injector's input holds still at high frequency
xrfilter drive gate vss rppd w=0.5u l=973u b=0 $ 500 kohm
xcfilter gate vcm cap_cmim w=18.2u l=18.2u $ 0.5 pf, pole near 640 khz

* injector
* one tail for both sides keeps the tail's noise common mode
xinja sumn gate sourcea vss sg13_hv_nmos w=8u l=1u $ moderate inversion at 10 ua
xinjb sump vcm sourceb vss sg13_hv_nmos w=8u l=1u
xrinja sourcea itail vss rppd w=0.5u l=45u b=0 $ 23 kohm a side, 27 us differential
xrinjb sourceb itail vss rppd w=0.5u l=45u b=0
xitail itail nref vss vss sg13_hv_nmos w=32u l=4u ng=4 $ 20 ua, 10 ua a side at balance

* return of the injector's common-mode current
xreta sumn ib reta vdd sg13_hv_pmos w=4u l=4u $ 10 ua
xrreta vdd reta vss rppd w=0.5u l=117u b=0 $ 60 kohm, 0.6 v of degeneration for low noise
xretb sump ib retb vdd sg13_hv_pmos w=4u l=4u
xrretb vdd retb vss rppd w=0.5u l=117u b=0

.ends offset_loop
