rocvga bandwidth at maximum gain after trim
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
* the offset loop's high-pass skirt reaches 100 kHz, so the band gain is taken at 1 MHz
ac dec 40 10 2g
let gain = db((v(outp) - v(outn)) / (v(inp_drive) - v(inn_drive)))
meas ac band find gain at=1meg
let edge = band - 3
meas ac corner when gain = edge fall = 1 from=1meg
let bw_mhz = corner / 1e6
echo "gain_max_db = $&band"
echo "bw_mhz = $&bw_mhz"
meas ac floor find gain at=10
if floor < edge
  meas ac high_pass when gain = edge rise = 1
  let hp_khz = high_pass / 1e3
  echo "hp_khz = $&hp_khz"
else
  echo "no high-pass corner above 10 Hz"
end
.endc
.end
