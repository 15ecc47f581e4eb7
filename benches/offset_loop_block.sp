rocvga offset loop block: integrator, injector, clamp and noise into the summing nodes

vsup vdd 0 {vdd}
vcm vcm 0 {vdd / 2}

* xdut runs free, xforced has its integrator output driven from the bench
xdut vdd 0 outp outn vcm sump sumn ibias offset_loop
xforced vdd 0 vcm vcm vcm forcedp forcedn ibiasf offset_loop
iibias ibias 0 10u
iibiasf ibiasf 0 10u

* outputs driven about vcm by ideal bench amplifiers
vdiff diff 0 dc 0 ac 1
eoutp outp vcm diff 0 0.5
eoutn outn vcm diff 0 -0.5

* summing nodes held as the output stage holds them
vsump sump 0 {vdd / 2}
vsumn sumn 0 {vdd / 2}
vforcedp forcedp 0 {vdd / 2}
vforcedn forcedn 0 {vdd / 2}
vgate xforced.drive 0 {vdd / 2}

* current into the summing nodes as a voltage, 1 V per uA, for .noise
hsensep sensep 0 vsump 1e6
hsensen sensen 0 vsumn 1e6

.control
let center = @vsup[dc] / 2

* integrator dc gain and input offset
save xdut.drive
dc vdiff -2m 2m 10u
let drive = v(xdut.drive)
meas dc input_offset when drive = $&center
let slope = deriv(drive)
meas dc dc_gain find slope when drive = $&center
let integrator_gain_db = db(abs(dc_gain))
let integrator_offset_uv = 1e6 * input_offset
set offset_value = "$&input_offset"
echo "integrator_offset_uv = $&integrator_offset_uv"
echo "integrator_gain_db = $&integrator_gain_db"

* integrator unity gain, with the drive held near vcm by the offset found above
alter vdiff dc = $offset_value
ac dec 20 100 100meg
let response = mag(v(xdut.drive))
meas ac unity when response = 1 fall = 1
let integrator_unity_khz = unity / 1e3
echo "integrator_unity_khz = $&integrator_unity_khz"

* an integrator only falls with frequency, so any rise is ringing of the ota's own loop
let level = db(response)
let lowest = level[0]
let integrator_rise_db = 0
let k = 1
while k < length(level)
  if level[k] - lowest > integrator_rise_db
    let integrator_rise_db = level[k] - lowest
  end
  if level[k] < lowest
    let lowest = level[k]
  end
  let k = k + 1
end
echo "integrator_rise_db = $&integrator_rise_db"

* clamp, with the integrator overdriven either way
save xdut.drive
dc vdiff -50m 50m 100m
let drive = v(xdut.drive)
let clamp_high_v = drive[0] - center
let clamp_low_v = center - drive[1]
echo "clamp_high_v = $&clamp_high_v"
echo "clamp_low_v = $&clamp_low_v"
alter vdiff dc = $offset_value

* injector transconductance and range, gate forced from the bench
save vforcedp#branch vforcedn#branch xforced.drive
let low = center - 1
let high = center + 1
dc vgate $&low $&high 5m
let difference = i(vforcedp) - i(vforcedn)
let common = i(vforcedp) + i(vforcedn)
let gm = deriv(difference)
meas dc injector_gm find gm at = $&center
meas dc common_at_center find common at = $&center
let injector_gm_us = 1e6 * injector_gm
let injector_range_ua = 1e6 * (vecmax(difference) - vecmin(difference)) / 4
let common_na = 1e9 * common_at_center
echo "injector_gm_us = $&injector_gm_us"
echo "injector_range_ua = $&injector_range_ua"
echo "injector_common_na = $&common_na"

* gate swing for 90 percent of the range either way
let full = (vecmax(difference) - vecmin(difference)) / 2
let middle = (vecmax(difference) + vecmin(difference)) / 2
let upper = middle + 0.9 * full
let lower = middle - 0.9 * full
meas dc swing_up when difference = $&upper
meas dc swing_down when difference = $&lower
let injector_swing_low_v = center - swing_down
let injector_swing_high_v = swing_up - center
echo "injector_swing_low_v = $&injector_swing_low_v"
echo "injector_swing_high_v = $&injector_swing_high_v"

* noise current into the summing nodes at 10 MHz
save all
noise v(sensep, sensen) vdiff lin 1 10meg 10meg 1
let noise_pa = onoise_spectrum * 1e6
echo "noise_pa = $&noise_pa"
print all
.endc
.end
