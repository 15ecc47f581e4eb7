.subckt feedback outp outn sump sumn vss

* 13.4k and 210 fF per side
* the mim bottom plate faces the output, where its parasitic does least harm
xr_p outp sumn vss rppd w=1u l=51.6u b=0
xc_p sumn outp cap_cmim w=11.8u l=11.8u
xr_n outn sump vss rppd w=1u l=51.6u b=0
xc_n sump outn cap_cmim w=11.8u l=11.8u

* bottom plates
xw_p outp vss cparasitic c=15f
xw_n outn vss cparasitic c=15f

.ends feedback
