rocvga start-up from a supply ramp, the logic supply after it, then the trim code loaded
.include ../cells/rocvga.spice
.include ../cells/vga_core.spice
.include drive.spice
.include $SIGNOFF_DIR/trim_reg.spice
.param trim_code = 8
.param vin_cm = 1.3

xdut vdd 0 vddd iref vc inp inn outp outn clk rst_n load trim3 trim2 trim1 trim0 rocvga

* supply, reference, control and input rise together in 1 us, vddd from 2 to 3 us
vsup vdd 0 pwl(0 0 1u {vdd})
vlogic vddd 0 pwl(0 0 2u 0 3u {vddd})
iref 0 iref pwl(0 0 1u 10u)
vvc vc_drive 0 pwl(0 0 1u {vdd})
rvc vc_drive vc 10k
vinp inp_drive 0 pwl(0 0 1u {vin_cm})
vinn inn_drive 0 pwl(0 0 1u {vin_cm})
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* reset held until 4 us, then ten clocks and one load of the trim code
xtrim trim3_drive trim2_drive trim1_drive trim0_drive vddd code_pins code = {trim_code}
vreset reset_drive 0 pwl(0 0 4u 0 4.0002u {vddd})
vclk clk_drive 0 pulse(0 {vddd} 4.01u 0.2n 0.2n 9.8n 20n 10)
vload load_drive 0 pwl(0 0 4.045u 0 4.0452u {vddd} 4.125u {vddd} 4.1252u 0)
rtrim3 trim3_drive trim3 100
rtrim2 trim2_drive trim2 100
rtrim1 trim1_drive trim1 100
rtrim0 trim0_drive trim0 100
rreset reset_drive rst_n 100
rclk clk_drive clk 100
rload load_drive load 100

.control
save outp outn @n.xdut.xcore.xgc.xtail.nsg13_hv_nmos[ids] xdut.code3 xdut.code2 xdut.code1 xdut.code0 vdd
option maxstep = 20n
tran 10n 40u uic
let common = (v(outp) + v(outn)) / 2
let tail = @n.xdut.xcore.xgc.xtail.nsg13_hv_nmos[ids]
meas tran common_end find common at=40u
meas tran tail_end find tail at=40u
let common_error = abs(common / common_end - 1)
let tail_error = abs(tail / tail_end - 1)
meas tran common_settled when common_error = 0.01 fall = last
meas tran tail_settled when tail_error = 0.01 fall = last
let settle_us = 1e6 * common_settled
if tail_settled > common_settled
  let settle_us = 1e6 * tail_settled
end
let tail_ua = 1e6 * tail_end
echo "common_v = $&common_end"
echo "tail_ua = $&tail_ua"
echo "settle_us = $&settle_us"

* code 8 at vdd levels from the end of the ramp until the load takes the trim code
meas tran top find v(vdd) at=39u
let expected = 0 * vector(4)
let expected[0] = 1
let hold_from = 1u
let hold_to = 4.085u
.include code_hold.spice
let powerup_code_errors = hold_errors
echo "powerup_code_errors = $&powerup_code_errors"
.endc
.end
