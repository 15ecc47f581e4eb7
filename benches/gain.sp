rocvga gain at 1 MHz against vc after trim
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
let top = @vsup[dc]
* 0.1 V steps up to 1.2 V, where the gain is flat at every corner, 20 mV above
let points = 14 + floor((top - 1.3) / 0.02 + 0.5)
let vc = vector(points) * 0.02 + 1.04
let k = 0
while k < 13
  let vc[k] = 0.1 * k
  let k = k + 1
end
let gain = vector(points)
let iexp = vector(points)
let i0 = vector(points)
* only the ports are kept, and each point's plot is dropped, to hold memory near 40 MB
save v(outp) v(outn) v(inp) v(inn)
let k = 0
while k < points
  let level = const.vc[k]
  alter vvc dc = level
  ac lin 1 1meg 1meg
  let const.gain[k] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let const.iexp[k] = @n.xdut.xgc.xiexp.nsg13_hv_nmos[ids]
  let const.i0[k] = @n.xdut.xgc.xi0.nsg13_hv_nmos[ids]
  destroy
  let k = k + 1
end
setplot const
setscale vc
set wr_singlescale
wrdata law.dat gain iexp i0
.endc
.end
