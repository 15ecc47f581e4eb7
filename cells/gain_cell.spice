.subckt gain_cell vdd vss inp inn iexp i0 ib outp outn

* bias from ib
xbias ib ib vdd vdd sg13_hv_pmos w=10u l=1u $ 10 ua reference diode
xcib ib vdd cap_cmim w=18u l=18u
xloadp fvfp ib vdd vdd sg13_hv_pmos w=40u l=1u ng=4 $ 40 ua fold current
xloadn fvfn ib vdd vdd sg13_hv_pmos w=40u l=1u ng=4

xnbiasp nbias ib vdd vdd sg13_hv_pmos w=10u l=1u
xnbias nbias nbias nbiasr vss sg13_hv_nmos w=8u l=1u $ 10 ua
xrnbias nbiasr vss vss rppd w=0.5u l=77u b=0 $ 39.4 kohm, as the fold sinks
xcnbias nbias vss cap_cmim w=18u l=18u

* vcasc follows level, so the steering drains sit about 0.3 v above the tail
xcascp vcasc ib vdd vdd sg13_hv_pmos w=10u l=1u
xcasc vcasc vcasc vcascr vss sg13_hv_nmos w=2.7u l=0.6u $ near the cascode density at full tail
xrcasc vcascr level vss rppd w=0.5u l=50u b=0 $ 26 kohm, 0.26 v at 10 ua
xccasc vcasc vss cap_cmim w=26u l=26u

* the fold gates get their own bias. taken from vcasc, they closed a positive
* common-mode loop through the copies and the level resistor.
xfoldbp vfold ib vdd vdd sg13_hv_pmos w=10u l=1u
xfoldb vfold vfold vfoldr vss sg13_hv_nmos w=5u l=0.6u $ fold device at its own density
xfoldr vfoldr vfoldr vfoldl vss sg13_hv_nmos w=10u l=1u $ i0 diode density
xrfoldl vfoldl vss vss rppd w=0.5u l=78u b=0 $ 40 kohm lifts the fold node 0.4 v over the sinks' degeneration
xcfold vfold vss cap_cmim w=26u l=26u

* i0 and iexp terminations
xi0 i0 i0 i0r vss sg13_hv_nmos w=4u l=1u
xri0 i0r vss vss rppd w=0.5u l=136u b=0 $ 70 kohm, 25 times the sinks'
xci0 i0 vss cap_cmim w=18u l=18u
xiexp iexp iexp vss vss sg13_hv_nmos w=60u l=2u ng=6 $ 0.54 to 0.9 v over 2 to 72 ua

* v-i stage, folded flipped voltage followers
xshuntp degp fvfp vdd vdd sg13_hv_pmos w=70u l=0.5u ng=7 $ i_b + vd/r_deg, vov 0.23 at 150 ua
xshuntn degn fvfn vdd vdd sg13_hv_pmos w=70u l=0.5u ng=7
xinp foldp inp degp degp sg13_hv_pmos w=100u l=0.5u ng=10 $ own well, so no body effect in the follower
xinn foldn inn degn degn sg13_hv_pmos w=100u l=0.5u ng=10
xrdeg degp degn vss rppd w=2u l=25.5u b=0 $ 3.34 kohm
xwdegp degp vss cparasitic c=50f
xwdegn degn vss cparasitic c=50f

xsinkp foldp i0 sinkp vss sg13_hv_nmos w=100u l=1u ng=25 $ i_b = 25 i0, unit 4/1
xsinkn foldn i0 sinkn vss sg13_hv_nmos w=100u l=1u ng=25
xrsinkp sinkp vss vss rppd w=5u l=53.7u b=0 $ 2.8 kohm, 0.45 v at the top code
xrsinkn sinkn vss vss rppd w=5u l=53.7u b=0
xsinkfp foldp nbias sinkfp vss sg13_hv_nmos w=31.5u l=1u ng=4 $ 31.5 not 32 offsets the nbias mirror error
xsinkfn foldn nbias sinkfn vss sg13_hv_nmos w=31.5u l=1u ng=4
xrsinkfp sinkfp vss vss rppd w=2u l=77u b=0 $ 10 kohm, 0.4 v
xrsinkfn sinkfn vss vss rppd w=2u l=77u b=0
xfoldp fvfp vfold foldp vss sg13_hv_nmos w=20u l=0.6u ng=2 $ 40 ua, fold pole near 1 ghz
xfoldn fvfn vfold foldn vss sg13_hv_nmos w=20u l=0.6u ng=2

* loop compensation
xccp vdd fvfp cap_cmim w=17.3u l=17.3u $ 0.45 pf
xccn vdd fvfn cap_cmim w=17.3u l=17.3u

* the copy cascodes take their gates from the inputs, so each copy drain
* tracks its shunt drain and the copy ratio holds under signal.
xcopyp copyp fvfp vdd vdd sg13_hv_pmos w=70u l=0.5u ng=7 $ same as the shunt
xcopyn copyn fvfn vdd vdd sg13_hv_pmos w=70u l=0.5u ng=7
xccasp diodep inp copyp copyp sg13_hv_pmos w=100u l=0.5u ng=10 $ same as the input device
xccasn dioden inn copyn copyn sg13_hv_pmos w=100u l=0.5u ng=10
xwcopyp copyp vss cparasitic c=50f
xwcopyn copyn vss cparasitic c=50f

* diode loads and steering pair use l = 0.55 um, not the 0.45 um minimum, because
* the kit's length mismatch gives a 0.45 um pair several mV of offset.
xdiodep diodep diodep level vss sg13_hv_nmos w=1100u l=0.55u ng=110 $ ic 0.23 at 150 ua (tt), short l as the node stays under 1.7 v
xdioden dioden dioden level vss sg13_hv_nmos w=1100u l=0.55u ng=110
xwdiodep diodep vss cparasitic c=30f
xwdioden dioden vss cparasitic c=30f
xrlevel level vss vss rppd w=4u l=35u b=0 $ 2.3 kohm, level 0.28 to 0.78 v

* steering pair
xtail tail iexp vss vss sg13_hv_nmos w=300u l=2u ng=30 $ 5 iexp, vds down to 0.27 v
xsteerp steerp diodep tail vss sg13_hv_nmos w=1100u l=0.55u ng=110 $ matches the diodes, gate and drain under 1.7 v
xsteern steern dioden tail vss sg13_hv_nmos w=1100u l=0.55u ng=110
xcasp outn vcasc steerp vss sg13_hv_nmos w=80u l=0.6u ng=8 $ vov 0.15 at 180 ua
xcasn outp vcasc steern vss sg13_hv_nmos w=80u l=0.6u ng=8
xwsteerp steerp vss cparasitic c=20f
xwsteern steern vss cparasitic c=20f

* return sources
xiref reptail iexp vss vss sg13_hv_nmos w=30u l=2u ng=3 $ iexp/2
xrepp retcasc diodep reptail vss sg13_hv_nmos w=120u l=0.6u ng=12 $ steering pair at 1/10
xrepn retcasc dioden reptail vss sg13_hv_nmos w=120u l=0.6u ng=12
xret retgate retgate vdd vdd sg13_hv_pmos w=50u l=1u ng=5 $ iexp/2
xretc retcasc retcasc retgate retgate sg13_hv_pmos w=16u l=0.5u ng=2
xretp retmidp retgate vdd vdd sg13_hv_pmos w=250u l=1u ng=25 $ 2.5 iexp, vsd equal to xret
xretn retmidn retgate vdd vdd sg13_hv_pmos w=250u l=1u ng=25
xretcp outp retcasc retmidp retmidp sg13_hv_pmos w=80u l=0.5u ng=10 $ vov 0.24 at 180 ua, small drain on outp
xretcn outn retcasc retmidn retmidn sg13_hv_pmos w=80u l=0.5u ng=10
xwretmidp retmidp vss cparasitic c=40f
xwretmidn retmidn vss cparasitic c=40f

.ends gain_cell
