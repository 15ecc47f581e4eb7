rocvga frequency response at minimum, middle and maximum gain after trim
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

vinp inp_drive 0 dc {vin_cm} ac 0.5
vinn inn_drive 0 dc {vin_cm} ac 0.5 180
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
set wr_singlescale
set appendwrite
save v(outp) v(outn) v(inp_drive) v(inn_drive)
let top = @vsup[dc]
let low_db = 0
let high_db = 0
let lower = 0
let upper = top
let vc_middle = 0

* ends of the gain range at 1 MHz
ac lin 1 1meg 1meg
let const.low_db = db((v(outp) - v(outn)) / (v(inp_drive) - v(inn_drive)))
destroy
alter vvc dc = top
ac lin 1 1meg 1meg
let const.high_db = db((v(outp) - v(outn)) / (v(inp_drive) - v(inn_drive)))
destroy

* middle gain by bisection in vc, eight steps
let target = (low_db + high_db) / 2
let k = 0
while k < 8
  let level = (lower + upper) / 2
  alter vvc dc = level
  ac lin 1 1meg 1meg
  let gain = db((v(outp) - v(outn)) / (v(inp_drive) - v(inn_drive)))
  if gain < const.target
    let const.lower = const.level
  else
    let const.upper = const.level
  end
  destroy
  let const.k = const.k + 1
end
let const.vc_middle = (const.lower + const.upper) / 2
setplot const
echo "gain_low_db = $&low_db"
echo "gain_high_db = $&high_db"
echo "vc_middle = $&vc_middle"

* responses, lowest gain first
foreach level 0 $&vc_middle $&top
  alter vvc dc = $level
  ac dec 20 10 2g
  let gain = db((v(outp) - v(outn)) / (v(inp_drive) - v(inn_drive)))
  wrdata response.dat gain
  destroy
end
.endc
.end
