rocvga bandwidth at maximum gain after trim
.include ../cells/converter.spice
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}

* maximum gain: vc at the supply, through 10 kohm
vvc vc_drive 0 {vdd}
rvc vc_drive vc 10k

vinp inp_drive 0 dc {vin_cm} ac 0.5
vinn inn_drive 0 dc {vin_cm} ac 0.5 180
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
ac dec 40 100k 2g
let gain = db((v(outp) - v(outn)) / (v(inp_drive) - v(inn_drive)))
meas ac low find gain at=100k
let edge = low - 3
meas ac corner when gain = edge fall = 1
let bw_mhz = corner / 1e6
echo "gain_max_db = $&low"
echo "bw_mhz = $&bw_mhz"
.endc
.end
