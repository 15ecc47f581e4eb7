.subckt cmfb vdd vss outp outn vcm cmc ib

* output common-mode sense
* 100k per side keeps the ota's loaded gain near 40 dB, the 54 fF across each
* resistor holds the sense node flat past the common-mode crossover
xr_sp outp sense vss rppd w=0.5u l=197u b=0
xr_sn outn sense vss rppd w=0.5u l=197u b=0
xc_sp sense outp cap_cmim w=6u l=6u
xc_sn sense outn cap_cmim w=6u l=6u

* pmos reference, as in the ota
xmp_ref pref vbp vdd vdd sg13_hv_pmos w=7u l=1u ng=1
xmp_refc vbp ib pref vdd sg13_hv_pmos w=4u l=0.5u ng=1
xr_p vbp ib vss rppd w=0.5u l=116u b=0

* nmos cascode bias, same density as the ota's
xmp_nref pnr vbp vdd vdd sg13_hv_pmos w=7u l=1u ng=1
xmp_nrefc vbnc ib pnr vdd sg13_hv_pmos w=4u l=0.5u ng=1
xr_n vbnc nrc vss rppd w=0.5u l=97u b=0
xmn_refc nrc vbnc nref vss sg13_hv_nmos w=2u l=0.6u ng=1
xmn_ref nref nrc vss vss sg13_hv_nmos w=3u l=0.6u ng=1

* sense pair, 60 uA tail
* small pair on purpose: gm 0.17 mS per side puts the common-mode crossover near 60 MHz
xmp_tail ctail vbp vdd vdd sg13_hv_pmos w=42u l=1u ng=6
xmp_sense dsense sense ctail ctail sg13_hv_pmos w=8u l=0.5u ng=2
xmp_vcm cmc vcm ctail ctail sg13_hv_pmos w=8u l=0.5u ng=2

* loads, replicas of the ota cascodes and sinks at 1/3 size
xmn_casa dsense vbnc sinka vss sg13_hv_nmos w=6u l=0.6u ng=3
xmn_loada sinka dsense vss vss sg13_hv_nmos w=9u l=0.6u ng=3
xmn_casb cmc vbnc sinkb vss sg13_hv_nmos w=6u l=0.6u ng=3
xmn_loadb sinkb cmc vss vss sg13_hv_nmos w=9u l=0.6u ng=3

* wire loads
xw_sense sense vss cparasitic c=5f
xw_cmc cmc vss cparasitic c=20f

.ends cmfb
