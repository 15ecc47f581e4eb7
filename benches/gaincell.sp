rocvga gain cell: V-I transconductance and current gain against the steering tail
.param vin_cm = 1.3

* converter and bias lead, as in vga_core
xconv vdd 0 vc code3 code2 code1 code0 ib_conv iexp i0 converter
xbias vdd 0 iref vcm ib_conv ib_gc ib_ota ib_cmfb ib_ofs bias
xdut vdd 0 inp inn iexp i0 ib_gc sump sumn gain_cell

vsup vdd 0 {vdd}
iref 0 iref 10u
vota ib_ota vdd 0
vcmfb ib_cmfb vdd 0
vofs ib_ofs vdd 0
vvc vc_drive 0 0
rvc vc_drive vc 10k
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* summing nodes held at vdd/2 as the output stage holds them
vsump sump 0 {vdd / 2}
vsumn sumn 0 {vdd / 2}

* one differential source, split by ideal bench amplifiers, through 100 ohm per side
vdiff diff 0 0
vcm cm 0 {vin_cm}
einp inp_drive cm diff 0 0.5
einn inn_drive cm diff 0 -0.5
rinp inp_drive inp 100
rinn inn_drive inn 100

.control
save @n.xdut.xdiodep.nsg13_hv_nmos[ids] @n.xdut.xdioden.nsg13_hv_nmos[ids]
save @n.xdut.xshuntp.nsg13_hv_pmos[ids] @n.xdut.xinp.nsg13_hv_pmos[ids]
save @n.xdut.xtail.nsg13_hv_nmos[ids] @n.xdut.xiexp.nsg13_hv_nmos[ids] @n.xdut.xi0.nsg13_hv_nmos[ids]
save xdut.degp xdut.degn vsump#branch vsumn#branch
let top = @vsup[dc]
let settings = vector(3)
let index = 0

* Gm * R_deg at codes 0 and 15, from +-10 mV differential
foreach bit 0 1
  let level = top * $bit
  alter vcode3 dc = level
  alter vcode2 dc = level
  alter vcode1 dc = level
  alter vcode0 dc = level
  dc vdiff -0.01 0.01 0.01
  let copy = @n.xdut.xdiodep.nsg13_hv_nmos[ids]
  let shunt = @n.xdut.xshuntp.nsg13_hv_pmos[ids]
  let input = @n.xdut.xinp.nsg13_hv_pmos[ids]
  let across = v(xdut.degp) - v(xdut.degn)
  let resistor = (across[2] - across[0]) / ((shunt[2] - input[2]) - (shunt[0] - input[0]))
  let gm_rdeg = abs((copy[2] - copy[0]) / 0.02 * resistor)
  let rdeg_kohm = abs(resistor) / 1e3
  let floor = @n.xdut.xi0.nsg13_hv_nmos[ids]
  let i0_ua = 1e6 * floor[1]
  echo "i0_ua = $&i0_ua"
  echo "rdeg_kohm = $&rdeg_kohm"
  echo "gm_rdeg = $&gm_rdeg"
end

* current gain against the steering tail at the middle code
alter vcode3 dc = top
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
dc vvc 0 $&top 0.02
let ratio = @n.xdut.xiexp.nsg13_hv_nmos[ids] / @n.xdut.xi0.nsg13_hv_nmos[ids]
meas dc vc_2 when ratio = 2 rise = 1
meas dc vc_4 when ratio = 4 rise = 1
meas dc vc_8 when ratio = 8 rise = 1
let const.settings[0] = vc_2
let const.settings[1] = vc_4
let const.settings[2] = vc_8
foreach multiple 2 4 8
  let level = const.settings[const.index]
  alter vvc dc = level
  dc vdiff -0.01 0.01 0.01
  let out = i(vsump) - i(vsumn)
  let copies = @n.xdut.xdiodep.nsg13_hv_nmos[ids] - @n.xdut.xdioden.nsg13_hv_nmos[ids]
  let tail = @n.xdut.xtail.nsg13_hv_nmos[ids]
  let bias = (@n.xdut.xdiodep.nsg13_hv_nmos[ids] + @n.xdut.xdioden.nsg13_hv_nmos[ids]) / 2
  let gain = abs((out[2] - out[0]) / (copies[2] - copies[0]))
  let ideal = tail[1] / (2 * bias[1])
  let compression = gain / ideal
  let tail_ua = 1e6 * tail[1]
  echo "tail_ua_$multiple = $&tail_ua"
  echo "current_gain_$multiple = $&gain"
  echo "compression_$multiple = $&compression"
  let const.index = const.index + 1
end
.endc
.end
