rocvga whole core in transient: a tone through eight gain steps after trim
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}
vvc vc_drive 0 dc 0 pwl(0 0 1u 0)
rvc vc_drive vc 10k

* 1 MHz tone, 30 mVpp differential, through 100 ohm per side
vinp inp_drive 0 dc {vin_cm} ac 0.5 sin({vin_cm} 7.5m 1meg)
vinn inn_drive 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} -7.5m 1meg)
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
let top = @vsup[dc]
let points = 1 + floor(top / 0.05)
let sweep = vector(points) * 0.05
let law = vector(points)
let ends = vector(2)
let steps = vector(8)
let k = 0

* coarse small-signal law, to place the steps from -0.5 to 15.5 dB
save v(outp) v(outn) v(inp) v(inn)
while const.k < points
  let level = const.sweep[const.k]
  alter vvc dc = level
  ac lin 1 1meg 1meg
  let const.law[const.k] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  destroy
  let const.k = const.k + 1
end
setplot const
let ends[0] = -1
let ends[1] = -1
let k = 1
while k < points
  if law[k - 1] < -0.5
    if law[k] >= -0.5
      let ends[0] = sweep[k - 1] + 0.05 * (-0.5 - law[k - 1]) / (law[k] - law[k - 1])
    end
  end
  if law[k - 1] < 15.5
    if law[k] >= 15.5
      let ends[1] = sweep[k - 1] + 0.05 * (15.5 - law[k - 1]) / (law[k] - law[k - 1])
    end
  end
  let k = k + 1
end
if ends[0] < 0
  echo "error: the gain never rises through -0.5 dB"
end
if ends[1] < 0
  echo "error: the gain never rises through 15.5 dB"
end

* eight steps of 5 us, 10 ns edges
let steps = ends[0] + vector(8) * (ends[1] - ends[0]) / 7
let s0 = steps[0]
let s1 = steps[1]
let s2 = steps[2]
let s3 = steps[3]
let s4 = steps[4]
let s5 = steps[5]
let s6 = steps[6]
let s7 = steps[7]
alter @vvc[pwl] = [ 0 $&s0 5u $&s0 5.01u $&s1 10u $&s1 10.01u $&s2 15u $&s2 15.01u $&s3 20u $&s3 20.01u $&s4 25u $&s4 25.01u $&s5 30u $&s5 30.01u $&s6 35u $&s6 35.01u $&s7 40u $&s7 ]
alter vvc dc = s0

option maxstep = 5n
save outp outn inp inn
tran 1n 40u
let swing = v(outp) - v(outn)
let input = v(inp) - v(inn)
set wr_singlescale
wrdata tone.dat swing input

* the last 2 us of each step, for the sine fit
setplot const
let from = 5e-6 * vector(8) + 3e-6
let to = 5e-6 * vector(8) + 5e-6
setscale steps
wrdata steps.dat from to
.endc
.end
