rocvga model: gain cell transconductance against the steering tail, and its noise
.param i0_drive = 3.4u
.param iexp_top = 40u
.param vin_cm = 1.3

xdut vdd 0 inp inn iexp i0 ib sump sumn gain_cell

* converter outputs and bias as ideal currents
vsup vdd 0 {vdd}
iiexp 0 iexp {iexp_top}
ii0 0 i0 {i0_drive}
iib ib 0 10u

* summing nodes held at vdd/2 as the output stage holds them, each current sensed at 1 V/A
vsump sump 0 {vdd / 2}
vsumn sumn 0 {vdd / 2}
hsump sensep 0 vsump 1
hsumn sensen 0 vsumn 1

* one differential source, split by ideal bench amplifiers, through 100 ohm per side
vdiff diff 0 dc 0 ac 1
vcm cm 0 {vin_cm}
einp inp_drive cm diff 0 0.5
einn inn_drive cm diff 0 -0.5
rinp inp_drive inp 100
rinn inn_drive inn 100

.control
* noise and gm at maximum gain, 10 MHz
* the noise run goes before the save below, which would leave it no vectors to write
noise v(sensep, sensen) vdiff lin 1 10meg 10meg
setplot noise1
let noise_pa = onoise_spectrum * 1e12
echo "noise_pa = $&noise_pa"
ac lin 1 10meg 10meg
let gm_noise_ms = mag((v(sensep) - v(sensen)) / (v(inp) - v(inn))) * 1e3
echo "gm_noise_ms = $&gm_noise_ms"

setplot const
save v(sensep) v(sensen) v(inp) v(inn)
* iexp from 0.5 to 14 times I0, past the clamp at every corner
let points = 24
let low = 0.5
let step = ln(14 / low) / (points - 1)
let drive = @ii0[dc]
let iexp = vector(points)
let i0 = vector(points)
let tail = vector(points)
let sink = vector(points)
let gm = vector(points)
let k = 0
while k < points
  let level = const.drive * const.low * exp(const.step * k)
  alter iiexp dc = level
  ac lin 1 1meg 1meg
  let const.iexp[k] = level
  let const.i0[k] = const.drive
  let const.tail[k] = @n.xdut.xtail.nsg13_hv_nmos[ids]
  let const.sink[k] = @n.xdut.xsinkp.nsg13_hv_nmos[ids]
  let const.gm[k] = mag((v(sensep) - v(sensen)) / (v(inp) - v(inn)))
  destroy
  let k = k + 1
end

setplot const
setscale iexp
set wr_singlescale
wrdata gaincell.dat i0 tail sink gm
.endc
.end
