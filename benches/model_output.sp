rocvga model: output stage transimpedance and input current noise
xota vdd 0 sump sumn outp outn cmc ib_ota ota
xcmfb vdd 0 outp outn vcm cmc ib_cmfb cmfb
xfb outp outn sump sumn 0 feedback
xofs vdd 0 outp outn vcm sump sumn ib_ofs offset_loop

* wire loads of vga_core on these nets
xwvcm vcm 0 cparasitic c=20f
xwcmc cmc 0 cparasitic c=10f
xwsump sump 0 cparasitic c=15f
xwsumn sumn 0 cparasitic c=15f
xwoutp outp 0 cparasitic c=20f
xwoutn outn 0 cparasitic c=20f

* bias block as ideal sources
vsup vdd 0 {vdd}
vvcm vcm 0 {vdd / 2}
iota ib_ota 0 10u
icmfb ib_cmfb 0 10u
iofs ib_ofs 0 10u

* the gain cell as a differential current into the summing nodes
isig sump sumn dc 0 ac 1
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* isig moves i(sump) - i(sumn) by twice its value, so both figures are taken per
* unit of that difference, the gain cell's output current
.control
noise v(outp, outn) isig lin 1 10meg 10meg 1
setplot noise1
let noise_pa = 2 * inoise_spectrum * 1e12
let zt_noise_kohm = onoise_spectrum / inoise_spectrum / 2e3
echo "noise_pa = $&noise_pa"
echo "zt_noise_kohm = $&zt_noise_kohm"
set filetype = ascii
write output_noise.raw
ac lin 1 1meg 1meg
let zt_kohm = mag(v(outp) - v(outn)) / 2e3
echo "zt_kohm = $&zt_kohm"
.endc
.end
