rocvga level shifter: delay at vdd 3.6 V and vddd 1.08 V, and power-up with vddd off
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* flip: highest vdd against lowest vddd, both power-up variants
vflip vdd_flip 0 3.6
vflipd vddd_flip 0 1.08
vdata data_drive 0 pwl(0 0 100n 0 100.2n 1.08 200n 1.08 200.2n 0)
rdata data_drive data 100
xbufone in_one data vddd_flip 0 sg13g2_buf_1
xbufzero in_zero data vddd_flip 0 sg13g2_buf_1
xone vdd_flip 0 vddd_flip in_one out_one vdd_flip 0 level_shift
xzero vdd_flip 0 vddd_flip in_zero out_zero 0 vdd_flip level_shift

* each output drives the largest dac switch gate through a short wire
vswitch switch 0 0.7
xloadone switch out_one switch 0 sg13_hv_nmos w=4u l=1u
xloadzero switch out_zero switch 0 sg13_hv_nmos w=4u l=1u
xwone out_one 0 cparasitic c=10f
xwzero out_zero 0 cparasitic c=10f
xwinone in_one 0 cparasitic c=5f
xwinzero in_zero 0 cparasitic c=5f

* power-up at code 8 with vddd at 0, vdd over 10 us and over 1 us
vslow vdd_slow 0 pwl(0 0 10u {vdd})
vfast vdd_fast 0 pwl(0 0 1u {vdd})
voff vddd_off 0 0
xbufoff in_off 0 vddd_off 0 sg13g2_buf_1
xslow3 vdd_slow 0 vddd_off in_off slow3 vdd_slow 0 level_shift
xslow2 vdd_slow 0 vddd_off in_off slow2 0 vdd_slow level_shift
xslow1 vdd_slow 0 vddd_off in_off slow1 0 vdd_slow level_shift
xslow0 vdd_slow 0 vddd_off in_off slow0 0 vdd_slow level_shift
xfast3 vdd_fast 0 vddd_off in_off fast3 vdd_fast 0 level_shift
xfast2 vdd_fast 0 vddd_off in_off fast2 0 vdd_fast level_shift
xfast1 vdd_fast 0 vddd_off in_off fast1 0 vdd_fast level_shift
xfast0 vdd_fast 0 vddd_off in_off fast0 0 vdd_fast level_shift
xlslow3 switch slow3 switch 0 sg13_hv_nmos w=4u l=1u
xlslow2 switch slow2 switch 0 sg13_hv_nmos w=2u l=1u
xlslow1 switch slow1 switch 0 sg13_hv_nmos w=1u l=1u
xlslow0 switch slow0 switch 0 sg13_hv_nmos w=1u l=1u
xlfast3 switch fast3 switch 0 sg13_hv_nmos w=4u l=1u
xlfast2 switch fast2 switch 0 sg13_hv_nmos w=2u l=1u
xlfast1 switch fast1 switch 0 sg13_hv_nmos w=1u l=1u
xlfast0 switch fast0 switch 0 sg13_hv_nmos w=1u l=1u

.control
save data in_one in_zero out_one out_zero
tran 20p 300n

* a shifter that never flips fails its measure, which voids the run
meas tran rise_one trig v(in_one) val=0.54 rise=1 targ v(out_one) val=1.8 rise=1
meas tran rise_zero trig v(in_zero) val=0.54 rise=1 targ v(out_zero) val=1.8 rise=1
meas tran fall_one trig v(in_one) val=0.54 fall=1 targ v(out_one) val=1.8 fall=1
meas tran fall_zero trig v(in_zero) val=0.54 fall=1 targ v(out_zero) val=1.8 fall=1
meas tran high_one find v(out_one) at=195n
meas tran high_zero find v(out_zero) at=195n
meas tran low_one find v(out_one) at=295n
meas tran low_zero find v(out_zero) at=295n
let delay_rise_ns = 1e9 * rise_one
if rise_zero > rise_one
  let delay_rise_ns = 1e9 * rise_zero
end
let delay_fall_ns = 1e9 * fall_one
if fall_zero > fall_one
  let delay_fall_ns = 1e9 * fall_zero
end

* a level short of 90 percent of a rail fails both delays
let flip_low = high_one
if high_zero < flip_low
  let flip_low = high_zero
end
let flip_high = low_one
if low_zero > flip_high
  let flip_high = low_zero
end
if flip_low < 3.24
  let delay_rise_ns = 1000
  let delay_fall_ns = 1000
end
if flip_high > 0.36
  let delay_rise_ns = 1000
  let delay_fall_ns = 1000
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* power-up: every bit at its rail from 90 percent of the ramp on
save vdd_slow vdd_fast slow3 slow2 slow1 slow0 fast3 fast2 fast1 fast0
tran 10n 13u
let short3s = v(vdd_slow) - v(slow3)
let short3f = v(vdd_fast) - v(fast3)
meas tran off3s max short3s from=9u to=13u
meas tran off2s max v(slow2) from=9u to=13u
meas tran off1s max v(slow1) from=9u to=13u
meas tran off0s max v(slow0) from=9u to=13u
meas tran off3f max short3f from=0.9u to=13u
meas tran off2f max v(fast2) from=0.9u to=13u
meas tran off1f max v(fast1) from=0.9u to=13u
meas tran off0f max v(fast0) from=0.9u to=13u
meas tran top find v(vdd_slow) at=12.9u
let offsets = vector(8)
let offsets[0] = off3s
let offsets[1] = off2s
let offsets[2] = off1s
let offsets[3] = off0s
let offsets[4] = off3f
let offsets[5] = off2f
let offsets[6] = off1f
let offsets[7] = off0f
let powerup_errors = 0
let powerup_offset_v = 0
let k = 0
while k < 8
  if offsets[k] > 0.1 * top
    let powerup_errors = powerup_errors + 1
  end
  if offsets[k] > powerup_offset_v
    let powerup_offset_v = offsets[k]
  end
  let k = k + 1
end
echo "powerup_errors = $&powerup_errors"
echo "powerup_offset_v = $&powerup_offset_v"
.endc
.end
