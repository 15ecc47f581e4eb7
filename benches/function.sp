rocvga whole circuit in transient: codes 7 and 8 loaded, then the trimmed code and a tone through eight gain steps and three fixed vc
.include ../cells/rocvga.spice
.include ../cells/vga_core.spice
.include $SIGNOFF_DIR/trim_reg.spice
.param trim_code = 8
.param vin_cm = 1.3
.param bit3 = {floor(trim_code / 8)}
.param bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param bit0 = {trim_code - 2 * floor(trim_code / 2)}

xdut vdd 0 vddd iref vc inp inn outp outn clk rst_n load trim3 trim2 trim1 trim0 rocvga
vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
iref 0 iref 10u
vvc vc_drive 0 dc 0 pwl(0 0 1u 0)
rvc vc_drive vc 10k
vcode code_value 0 {trim_code}
rcode code_value 0 1meg

* 1 MHz tone, 30 mVpp differential, through 100 ohm per side
vinp inp_drive 0 dc {vin_cm} sin({vin_cm} 7.5m 1meg)
vinn inn_drive 0 dc {vin_cm} sin({vin_cm} -7.5m 1meg)
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* reset released at 100 ns, 23 clocks at 50 MHz, then the clock stops. Loads of
* 7, 8 and the trimmed code, each taken on the third clock after load rises
vreset reset_drive 0 pwl(0 0 100n 0 100.2n {vddd})
vclk clk_drive 0 pulse(0 {vddd} 110n 0.2n 0.2n 9.8n 20n 23)
vload load_drive 0 pwl(0 0 145n 0 145.2n {vddd} 225n {vddd} 225.2n 0 285n 0 285.2n {vddd} 365n {vddd} 365.2n 0
+ 425n 0 425.2n {vddd} 505n {vddd} 505.2n 0)
vtrim3 trim3_drive 0 pwl(0 0 265n 0 265.2n {vddd} 405n {vddd} 405.2n {vddd * bit3})
vtrim2 trim2_drive 0 pwl(0 0 125n 0 125.2n {vddd} 265n {vddd} 265.2n 0 405n 0 405.2n {vddd * bit2})
vtrim1 trim1_drive 0 pwl(0 0 125n 0 125.2n {vddd} 265n {vddd} 265.2n 0 405n 0 405.2n {vddd * bit1})
vtrim0 trim0_drive 0 pwl(0 0 125n 0 125.2n {vddd} 265n {vddd} 265.2n 0 405n 0 405.2n {vddd * bit0})
rreset reset_drive rst_n 100
rclk clk_drive clk 100
rload load_drive load 100
rtrim3 trim3_drive trim3 100
rtrim2 trim2_drive trim2 100
rtrim1 trim1_drive trim1 100
rtrim0 trim0_drive trim0 100

.control
let top = @vsup[dc]
let code = @vcode[dc]
let pitch = 0.1
let points = 1 + floor(top / pitch)
let sweep = vector(points) * pitch
let law = vector(points)
let measured = 0 * vector(points)
let targets = vector(2)
let targets[0] = -0.5
let targets[1] = 15.5
let ends = vector(2)
let steps = vector(8)
let edge = 0
let index = 0
let t = 0
let target = 0
let low = 0
let high = 0
let middle = 0

* coarse small-signal law of vga_core at the trimmed code, in a circuit of its
* own, because the operating point cannot hold the register's state
source function_place.sp
let level3 = top * floor(code / 8)
let level2 = top * (floor(code / 4) - 2 * floor(code / 8))
let level1 = top * (floor(code / 2) - 2 * floor(code / 4))
let level0 = top * (code - 2 * floor(code / 2))
alter vcode3 dc = level3
alter vcode2 dc = level2
alter vcode1 dc = level1
alter vcode0 dc = level0
save v(outp) v(outn) v(inp) v(inn)

* both ends of the 0.1 V grid
while const.edge < 2
  let const.index = const.edge * (points - 1)
  let level = const.sweep[const.index]
  alter vvc dc = level
  ac lin 1 1meg 1meg
  let const.law[const.index] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let const.measured[const.index] = 1
  destroy
  let const.edge = const.edge + 1
end

* each crossing bracketed on the grid by halving, as the law rises with vc above its
* floor, then placed between the bracket's points
let ends[0] = -1
let ends[1] = -1
while const.t < 2
  let const.target = const.targets[const.t]
  let const.low = 0
  let const.high = points - 1
  if const.law[const.low] < const.target
    if const.law[const.high] >= const.target
      while const.high - const.low > 1
        let const.middle = floor((const.low + const.high) / 2)
        if const.measured[const.middle] = 0
          let level = const.sweep[const.middle]
          alter vvc dc = level
          ac lin 1 1meg 1meg
          let const.law[const.middle] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
          let const.measured[const.middle] = 1
          destroy
        end
        if const.law[const.middle] >= const.target
          let const.high = const.middle
        else
          let const.low = const.middle
        end
      end
      let const.ends[const.t] = const.sweep[const.low] + pitch * (const.target - const.law[const.low]) / (const.law[const.high] - const.law[const.low])
    end
  end
  let const.t = const.t + 1
end
setplot const
if ends[0] < 0
  echo "error: the gain never rises through -0.5 dB"
end
if ends[1] < 0
  echo "error: the gain never rises through 15.5 dB"
end

* back to rocvga: eight steps of 5 us from 1 us, then vc at 1.5, 2.25 and 3 V,
* which lie below, inside and above the gain window at every corner, 10 ns edges
setcirc 2
let steps = ends[0] + vector(8) * (ends[1] - ends[0]) / 7
let s0 = steps[0]
let s1 = steps[1]
let s2 = steps[2]
let s3 = steps[3]
let s4 = steps[4]
let s5 = steps[5]
let s6 = steps[6]
let s7 = steps[7]
alter @vvc[pwl] = [ 0 $&s0 6u $&s0 6.01u $&s1 11u $&s1 11.01u $&s2 16u $&s2 16.01u $&s3 21u $&s3 21.01u $&s4 26u $&s4 26.01u $&s5 31u $&s5 31.01u $&s6 36u $&s6 36.01u $&s7 41u $&s7 41.01u 1.5 46u 1.5 46.01u 2.25 51u 2.25 51.01u 3 56u 3 ]
alter vvc dc = s0

save outp outn inp inn xdut.code3 xdut.code2 xdut.code1 xdut.code0
tran 2n 56u 0 10n

* code at vdd levels after reset, and after the loads of 7, 8 and the trimmed code
let expected = 0 * vector(16)
let expected[0] = 1
let expected[5] = 1
let expected[6] = 1
let expected[7] = 1
let expected[8] = 1
let expected[12] = floor(code / 8)
let expected[13] = floor(code / 4) - 2 * floor(code / 8)
let expected[14] = floor(code / 2) - 2 * floor(code / 4)
let expected[15] = code - 2 * floor(code / 2)
let checks = 0 * vector(4)
let checks[0] = 95n
let checks[1] = 270n
let checks[2] = 410n
let checks[3] = 900n
.include code_check.spice
echo "code_errors = $&code_errors"

let swing = v(outp) - v(outn)
let input = v(inp) - v(inn)
set wr_singlescale
wrdata tone.dat swing input

* the last 2 us of each step, for the sine fit
setplot const
let from = 5e-6 * vector(8) + 4e-6
let to = 5e-6 * vector(8) + 6e-6
setscale steps
wrdata steps.dat from to
let fixed = vector(3)
let fixed[0] = 1.5
let fixed[1] = 2.25
let fixed[2] = 3
let from = 5e-6 * vector(3) + 44e-6
let to = 5e-6 * vector(3) + 46e-6
setscale fixed
wrdata fixed.dat from to
.endc
.end
