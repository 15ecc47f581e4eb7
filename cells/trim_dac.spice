.subckt trim_dac vdd vss code3 code2 code1 code0 ib pdac ndac iout i0

* reference
xpref ib ib vdd vdd sg13_hv_pmos w=32u l=4u ng=32 $ 32 unit fingers, 10 uA, vsg 0.94

* cascode bias
xpcasref casref ib vdd vdd sg13_hv_pmos w=4u l=4u ng=4 $ 1.25 uA
xncasref casref casref vss vss sg13_hv_nmos w=2u l=4u
xncas pcas casref vss vss sg13_hv_nmos w=2u l=4u $ 1:1
xpcas pcas pcas vdd vdd sg13_hv_pmos w=1u l=6u $ vov 0.55, leaves 0.3 V on the units

* base, five units
xpbase0 sb0 ib vdd vdd sg13_hv_pmos w=1u l=4u $ unit, 0.31 uA, long for matching
xcbase0 ndac pcas sb0 vdd sg13_hv_pmos w=1u l=1u $ unit cascode
xpbase1 sb1 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcbase1 ndac pcas sb1 vdd sg13_hv_pmos w=1u l=1u
xpbase2 sb2 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcbase2 ndac pcas sb2 vdd sg13_hv_pmos w=1u l=1u
xpbase3 sb3 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcbase3 ndac pcas sb3 vdd sg13_hv_pmos w=1u l=1u
xpbase4 sb4 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcbase4 ndac pcas sb4 vdd sg13_hv_pmos w=1u l=1u

* bit 0
xpb0u0 s00 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb0u0 bit0 pcas s00 vdd sg13_hv_pmos w=1u l=1u
xsw0 bit0 code0 ndac vss sg13_hv_nmos w=1u l=1u $ vgs 2 V when on, no inverter needed

* bit 1
xpb1u0 s10 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb1u0 bit1 pcas s10 vdd sg13_hv_pmos w=1u l=1u
xpb1u1 s11 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb1u1 bit1 pcas s11 vdd sg13_hv_pmos w=1u l=1u
xsw1 bit1 code1 ndac vss sg13_hv_nmos w=1u l=1u

* bit 2
xpb2u0 s20 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb2u0 bit2 pcas s20 vdd sg13_hv_pmos w=1u l=1u
xpb2u1 s21 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb2u1 bit2 pcas s21 vdd sg13_hv_pmos w=1u l=1u
xpb2u2 s22 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb2u2 bit2 pcas s22 vdd sg13_hv_pmos w=1u l=1u
xpb2u3 s23 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb2u3 bit2 pcas s23 vdd sg13_hv_pmos w=1u l=1u
xsw2 bit2 code2 ndac vss sg13_hv_nmos w=2u l=1u

* bit 3
xpb3u0 s30 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb3u0 bit3 pcas s30 vdd sg13_hv_pmos w=1u l=1u
xpb3u1 s31 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb3u1 bit3 pcas s31 vdd sg13_hv_pmos w=1u l=1u
xpb3u2 s32 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb3u2 bit3 pcas s32 vdd sg13_hv_pmos w=1u l=1u
xpb3u3 s33 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb3u3 bit3 pcas s33 vdd sg13_hv_pmos w=1u l=1u
xpb3u4 s34 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb3u4 bit3 pcas s34 vdd sg13_hv_pmos w=1u l=1u
xpb3u5 s35 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb3u5 bit3 pcas s35 vdd sg13_hv_pmos w=1u l=1u
xpb3u6 s36 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb3u6 bit3 pcas s36 vdd sg13_hv_pmos w=1u l=1u
xpb3u7 s37 ib vdd vdd sg13_hv_pmos w=1u l=4u
xcb3u7 bit3 pcas s37 vdd sg13_hv_pmos w=1u l=1u
xsw3 bit3 code3 ndac vss sg13_hv_nmos w=4u l=1u

* dummies, gates off
xpdummy0 vdd vdd vdd vdd sg13_hv_pmos w=1u l=4u
xpdummy1 vdd vdd vdd vdd sg13_hv_pmos w=1u l=4u
xpdummy2 vdd vdd vdd vdd sg13_hv_pmos w=1u l=4u
xpdummy3 vdd vdd vdd vdd sg13_hv_pmos w=1u l=4u
xpdummy4 vdd vdd vdd vdd sg13_hv_pmos w=1u l=4u

* output mirror
xnsum ndac ndac vss vss sg13_hv_nmos w=4u l=4u ng=2 $ i0 1.6 to 6.4 uA, vov 0.2 to 0.38
xncopy pdac ndac vss vss sg13_hv_nmos w=4u l=4u ng=2 $ 1:1, fingers interleaved with xnsum
xpdac pdac pdac vdd vdd sg13_hv_pmos w=8u l=2u ng=4 $ four i0/4 fingers, shared with evic
xpiout iout pdac vdd vdd sg13_hv_pmos w=8u l=2u ng=4 $ 1:1 into the converter output
xpi0 i0 pdac vdd vdd sg13_hv_pmos w=8u l=2u ng=4 $ 1:1 to the gain cell

.ends trim_dac
