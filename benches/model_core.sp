rocvga model: whole core gain at 1 MHz against vc, on transistors
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}
vvc vc_drive 0 0
rvc vc_drive vc 10k

* input through 100 ohm per side, output into 0.3 pF per side
vinp inp_drive 0 dc {vin_cm} ac 0.5
vinn inn_drive 0 dc {vin_cm} ac 0.5 180
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
* three points on the flat part below 1.1 V, then 40 mV steps; every point costs a
* full operating point with gmin stepping
let top = @vsup[dc]
let points = 4 + floor((top - 1.1) / 0.04 + 1e-6)
let vc = vector(points) * 0.04 + 0.98
let vc[0] = 0
let vc[1] = 0.5
let vc[2] = 1.0
let gain = vector(points)
save v(outp) v(outn) v(inp) v(inn)
let k = 0
while k < points
  let level = const.vc[k]
  alter vvc dc = level
  ac lin 1 1meg 1meg
  let const.gain[k] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  destroy
  let k = k + 1
end
setplot const
setscale vc
set wr_singlescale
wrdata core.dat gain
.endc
.end
