.subckt bias vdd vss iref vcm ib_conv ib_gc ib_ota ib_cmfb ib_ofs

* reference diode
xref iref iref vss vss sg13_hv_nmos w=8u l=2u ng=2        ; 10 uA at about 0.8 V, long l for matching

* block currents, 10 uA each
xconv ib_conv iref vss vss sg13_hv_nmos w=8u l=2u ng=2    ; drain near vdd - 1 V
xgc ib_gc iref vss vss sg13_hv_nmos w=8u l=2u ng=2
xota ib_ota iref vss vss sg13_hv_nmos w=8u l=2u ng=2
xcmfb ib_cmfb iref vss vss sg13_hv_nmos w=8u l=2u ng=2
xofs ib_ofs iref vss vss sg13_hv_nmos w=8u l=2u ng=2

* vcm divider, 100 kohm each side
xrtop vdd vcm vss rppd w=0.5u l=190u b=0                  ; 380 squares, 16.5 uA at 3.3 V
xrbot vcm vss vss rppd w=0.5u l=190u b=0
xcvcm vcm vss cap_cmim w=20u l=20u                        ; 0.6 pF filters supply noise on vcm

* wire loads
xwref iref vss cparasitic c=20f
xwvcm vcm vss cparasitic c=30f
.ends bias
