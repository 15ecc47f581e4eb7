rocvga differential output offset and output common mode over vc after trim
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

* inputs shorted at the common mode through 100 ohm per side
vin in_drive 0 {vin_cm}
rinp in_drive inp 100
rinn in_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
save outp outn
let top = @vsup[dc]
dc vvc 0 $&top 0.05
let offset = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - top / 2
let offset_mv = 1e3 * vecmax(abs(offset))
let offset_move_mv = 1e3 * (vecmax(offset) - vecmin(offset))
let cm_error_mv = 1e3 * vecmax(abs(common))
let offset_low_mv = 1e3 * offset[0]
let offset_high_mv = 1e3 * offset[length(offset) - 1]
echo "offset_mv = $&offset_mv"
echo "offset_move_mv = $&offset_move_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
