rocvga converter: output current against vc after trim
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

* converter and bias lead, as in vga_core
xconv vdd 0 vc code3 code2 code1 code0 ib_conv iexp_out i0_out converter
xbias vdd 0 iref vcm ib_conv ib_gc ib_ota ib_cmfb ib_ofs bias
xload vdd 0 vin vin iexp i0 ib_gc sump sumn gain_cell

viexp iexp_out iexp 0
vi0 i0_out i0 0
vsup vdd 0 {vdd}
iref 0 iref 10u
vin vin 0 {vin_cm}
vsump sump 0 {vdd / 2}
vsumn sumn 0 {vdd / 2}
vota ib_ota vdd 0
vcmfb ib_cmfb vdd 0
vofs ib_ofs vdd 0
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}

vvc vc_drive 0 0
rvc vc_drive vc 10k

.control
set wr_singlescale
let top = @vsup[dc]
dc vvc 0 $&top 0.01
let iexp = i(viexp)
let vy = v(xconv.xevic_y)
wrdata converter.dat iexp vy
let i0 = i(vi0)
let i0_ua = 1e6 * i0[0]
let iexp_top_ua = 1e6 * iexp[length(iexp) - 1]
echo "i0_ua = $&i0_ua"
echo "iexp_top_ua = $&iexp_top_ua"
.endc
.end
