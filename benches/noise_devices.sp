rocvga noise at maximum gain after trim, with each device's part at the output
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

* one source drives both inputs, split by ideal bench amplifiers, through 100 ohm per side
vsignal signal 0 dc 0 ac 1
vcm cm 0 {vin_cm}
einp inp_drive cm signal 0 0.5
einn inn_drive cm signal 0 -0.5
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
noise v(outp, outn) vsignal lin 1 10meg 10meg 1
setplot noise1
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
echo "input_nv = $&input_nv"
echo "output_nv = $&output_nv"

* output density of each device, v/rthz, which add up in power
print all > devices.txt
.endc
.end
