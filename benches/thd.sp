rocvga distortion at 200 mVpp differential output and middle gain after trim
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
vinp inp_drive 0 dc {vin_cm} ac 0.5 sin({vin_cm} 1m 1meg)
vinn inn_drive 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} -1m 1meg)
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
let top = @vsup[dc]
let common = @vinp[dc]

* middle gain where iexp is the geometric mean of its ends
save @n.xdut.xgc.xiexp.nsg13_hv_nmos[ids]
dc vvc 0 $&top 0.02
let iexp = @n.xdut.xgc.xiexp.nsg13_hv_nmos[ids]
let middle = sqrt(iexp[0] * iexp[length(iexp) - 1])
meas dc vc_middle when iexp = middle rise = 1
echo "vc_middle = $&vc_middle"
alter vvc dc = vc_middle

* input for 200 mVpp differential out
save all
ac lin 1 1meg 1meg
let gain = abs((v(outp) - v(outn)) / (v(inp_drive) - v(inn_drive)))
let side = 0.05 / gain
let negative = -side
alter @vinp[sin] = [ $&common $&side 1meg ]
alter @vinn[sin] = [ $&common $&negative 1meg ]
let gain_db = db(gain)
echo "gain_db = $&gain_db"

option maxstep = 2n
tran 1n 8u
let swing = v(outp) - v(outn)
meas tran output_pp pp swing from=4u to=8u
let output_mvpp = 1e3 * output_pp
echo "output_mvpp = $&output_mvpp"
set wr_singlescale
wrdata thd.dat swing
.endc
.end
