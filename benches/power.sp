rocvga supply power in operation after trim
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

* 1 MHz tone, 30 mVpp differential
vinp inp_drive 0 dc {vin_cm} sin({vin_cm} 7.5m 1meg)
vinn inn_drive 0 dc {vin_cm} sin({vin_cm} -7.5m 1meg)
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
let supply = @vsup[dc]
let power_min_gain_mw = 0
let power_max_gain_mw = 0
tran 5n 4u
meas tran drawn avg i(vsup) from=2u to=4u
let const.power_min_gain_mw = -1e3 * const.supply * drawn
alter vvc dc = const.supply
tran 5n 4u
meas tran drawn avg i(vsup) from=2u to=4u
let const.power_max_gain_mw = -1e3 * const.supply * drawn
setplot const
let power_mw = power_max_gain_mw
if power_min_gain_mw > power_max_gain_mw
  let power_mw = power_min_gain_mw
end
echo "power_min_gain_mw = $&power_min_gain_mw"
echo "power_max_gain_mw = $&power_max_gain_mw"
echo "power_mw = $&power_mw"
.endc
.end
