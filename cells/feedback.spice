.subckt feedback outp outn sump sumn vss

* 20k and 140 fF per side
* the mim bottom plate faces the output, where its parasitic does least harm
xr_p outp sumn vss rppd w=1u l=77.5u b=0
xc_p sumn outp cap_cmim w=9.65u l=9.65u
xr_n outn sump vss rppd w=1u l=77.5u b=0
xc_n sump outn cap_cmim w=9.65u l=9.65u

* bottom plates
xw_p outp vss cparasitic c=15f
xw_n outn vss cparasitic c=15f

.ends feedback
