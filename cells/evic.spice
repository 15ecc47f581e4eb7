.subckt evic vdd vss vc iexp pdac ndac ib

* gate resistor
xrgate vc gate vss rppd w=0.5u l=9.29u b=47 $ 250 kohm, clamp sinks 4 uA at most; 48 legs, leff 480 um as drawn

* composite pair
xm1 drain gate y vss sg13_hv_nmos w=8u l=16u ng=2 $ kn 55 uA/V2 (w/l 0.5), long for matching
xm2 iexp y vss vss sg13_hv_nmos w=4u l=8u ng=2 $ sinks 0.1 i0, fifth of xnreflow; 2 um fingers centred among its own

* drain mirror
xpdiode drain drain vdd vdd sg13_hv_pmos w=60u l=2u ng=4 $ vsg under the vt of xm1 up to 80 uA, so xm1 stays saturated with its gate at vdd
xpout iexp drain vdd vdd sg13_hv_pmos w=60u l=2u ng=4 $ 1:1

* the offset source feeds the first 0.375 uA of xm1 current, so the mirror
* copies id1 - ioff. This puts k of the expansion slightly below 1 and gives
* the trim search a clear optimum code near the middle of the dac.
xpoffset drain ib vdd vdd sg13_hv_pmos w=1.2u l=4u $ 1.2 dac units

* sink at y
* the copy is 10 percent short so that the shunt current keeps its sign
* under mismatch (3 sigma about 6 percent).
xpsink sinkref drain vdd vdd sg13_hv_pmos w=6.75u l=2u $ 0.9 id1/8
xnsinkref sinkref sinkref vss vss sg13_hv_nmos w=5u l=4u $ id1/8, vov 0.27
xnsink y sinkref vss vss sg13_hv_nmos w=40u l=4u ng=8 $ 1:8, vdsat 0.2 at 35 uA

* flipped follower holding y
xpfollow shunt pdac vdd vdd sg13_hv_pmos w=4u l=2u ng=2 $ i0/2
xnfollow shunt bias y vss sg13_hv_nmos w=8u l=2u $ matches xnrefhigh
xnshunt y shunt vss vss sg13_hv_nmos w=1.6u l=4u $ up to 11 uA with vds = vy; at i0/2 its gate keeps xnfollow saturated
xcshunt shunt lead cap_cmim w=25.5u l=25.5u $ 1 pF, dominant pole
xrlead lead vss vss rppd w=0.5u l=9.15u b=9 $ 50 kohm, zero below the pole at y; 10 legs

* level reference
xpref bias pdac vdd vdd sg13_hv_pmos w=4u l=2u ng=2 $ i0/2
xnrefhigh bias bias level vss sg13_hv_nmos w=8u l=2u $ weak inversion
xnreflow level level vss vss sg13_hv_nmos w=20u l=8u ng=10 $ five xm2, y near vt; same 2 um fingers as xm2

* current clamp
xpclamp sense drain vdd vdd sg13_hv_pmos w=7.5u l=2u $ id1/8
xnclampref sense ndac vss vss sg13_hv_nmos w=5.5u l=4u $ 1.375 i0, id1 held below 11 i0
xnclamp gate sense vss vss sg13_hv_nmos w=2u l=1u $ pulls the gate down through xrgate

* the miller capacitor hangs on a follower of the gate, not on the gate itself. Tied to
* the gate it fed sense forward past xnclamp, which set a right-half-plane zero while
* xnclamp was barely on at the onset of the clamp
xnbuf vdd gate buf vss sg13_hv_nmos w=2u l=1u
xnbufsink buf ndac vss vss sg13_hv_nmos w=2u l=4u $ i0/2
xcclamp sense buf cap_cmim w=25.5u l=25.5u $ 1 pF

.ends evic
