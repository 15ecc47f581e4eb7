rocvga start-up from a supply ramp after trim
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core

* supply, reference, control and input all rise together in 1 us
vsup vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u 10u)
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}
vvc vc_drive 0 pwl(0 0 1u {vdd})
rvc vc_drive vc 10k
vinp inp_drive 0 pwl(0 0 1u {vin_cm})
vinn inn_drive 0 pwl(0 0 1u {vin_cm})
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
save outp outn @n.xdut.xgc.xtail.nsg13_hv_nmos[ids]
option maxstep = 20n
tran 2n 40u uic
let common = (v(outp) + v(outn)) / 2
let tail = @n.xdut.xgc.xtail.nsg13_hv_nmos[ids]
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
.endc
.end
