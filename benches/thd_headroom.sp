rocvga distortion at 200 mVpp differential input and minimum gain
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 3
.param vin_cm = 1.3

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}

* minimum gain, where the v-i stage carries the full input
vvc vc_drive 0 0
rvc vc_drive vc 10k

* 100 mV peak differential, 1 MHz
vinp inp_drive 0 dc {vin_cm} sin({vin_cm} 50m 1meg)
vinn inn_drive 0 dc {vin_cm} sin({vin_cm} -50m 1meg)
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
save outp outn inp inn
option maxstep = 2n
tran 1n 8u
let swing = v(outp) - v(outn)
let input = v(inp) - v(inn)
meas tran output_pp pp swing from=4u to=8u
meas tran input_pp pp input from=4u to=8u
let output_mvpp = 1e3 * output_pp
let input_mvpp = 1e3 * input_pp
echo "input_mvpp = $&input_mvpp"
echo "output_mvpp = $&output_mvpp"
set wr_singlescale
wrdata thd.dat swing
.endc
.end
