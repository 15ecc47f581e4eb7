rocvga input-referred noise spectrum at maximum gain after trim
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}
vvc vc_drive 0 {vdd}
rvc vc_drive vc 10k

vsignal signal 0 dc 0 ac 1
vcm cm 0 {vin_cm}
einp inp_drive cm signal 0 0.5
einn inn_drive cm signal 0 -0.5
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
set wr_singlescale
noise v(outp, outn) vsignal dec 10 1k 1g
setplot noise1
wrdata noise.dat inoise_spectrum
* 10 points a decade put 10 MHz at index 40
let input_nv_10mhz = inoise_spectrum[40] * 1e9
let spot_hz = frequency[40]
echo "spot_hz = $&spot_hz"
echo "input_nv_10mhz = $&input_nv_10mhz"
.endc
.end
