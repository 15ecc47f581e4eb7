rocvga level shifter: delay at vdd 3.6 V and vddd 1.08 V, settled supply current, and input capacitance
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* flip: highest vdd against lowest vddd, one shifter of each start level
vflip_high vdd_high 0 3.6
vflip_low vdd_low 0 3.6
vflipd vddd_flip 0 1.08
vdata data_drive 0 pwl(0 0 100n 0 100.2n 1.08 200n 1.08 200.2n 0)
rdata data_drive data 100
xbufhigh in_high data vddd_flip 0 sg13g2_buf_1
xbuflow in_low data vddd_flip 0 sg13g2_buf_1
xhigh vdd_high 0 vddd_flip in_high out_high vdd_high 0 level_shift
xlow vdd_low 0 vddd_flip in_low out_low 0 vdd_low level_shift

* each output drives the largest dac switch gate through a short wire
vswitch switch 0 0.7
xloadhigh switch out_high switch 0 sg13_hv_nmos w=4u l=1u
xloadlow switch out_low switch 0 sg13_hv_nmos w=4u l=1u
xwhigh out_high 0 cparasitic c=10f
xwlow out_low 0 cparasitic c=10f
xwinhigh in_high 0 cparasitic c=5f
xwinlow in_low 0 cparasitic c=5f

* input capacitance: in pins driven straight from a source at vddd 1.2 V, no wire
vcapd vddd_cap 0 1.2
vcapsup vdd_cap 0 {vdd}
vcaphigh cap_high 0 pwl(0 0 300n 0 300.1n 1.2 400n 1.2 400.1n 0)
vcaplow cap_low 0 pwl(0 0 300n 0 300.1n 1.2 400n 1.2 400.1n 0)
xcaphigh vdd_cap 0 vddd_cap cap_high cap_out_high vdd_cap 0 level_shift
xcaplow vdd_cap 0 vddd_cap cap_low cap_out_low 0 vdd_cap level_shift
xloadcaphigh switch cap_out_high switch 0 sg13_hv_nmos w=4u l=1u
xloadcaplow switch cap_out_low switch 0 sg13_hv_nmos w=4u l=1u

.control
save data in_high in_low out_high out_low vflip_high#branch vflip_low#branch
+ vcaphigh#branch vcaplow#branch
tran 20p 500n

* a shifter that never flips fails its measure, which voids the run
meas tran rise_high trig v(in_high) val=0.54 rise=1 targ v(out_high) val=1.8 rise=1
meas tran rise_low trig v(in_low) val=0.54 rise=1 targ v(out_low) val=1.8 rise=1
meas tran fall_high trig v(in_high) val=0.54 fall=1 targ v(out_high) val=1.8 fall=1
meas tran fall_low trig v(in_low) val=0.54 fall=1 targ v(out_low) val=1.8 fall=1
meas tran level_high_one find v(out_high) at=195n
meas tran level_low_one find v(out_low) at=195n
meas tran level_high_zero find v(out_high) at=295n
meas tran level_low_zero find v(out_low) at=295n
let delay_rise_ns = 1e9 * rise_high
if rise_low > rise_high
  let delay_rise_ns = 1e9 * rise_low
end
let delay_fall_ns = 1e9 * fall_high
if fall_low > fall_high
  let delay_fall_ns = 1e9 * fall_low
end

* a level short of 90 percent of a rail fails both delays
let flip_one = level_high_one
if level_low_one < flip_one
  let flip_one = level_low_one
end
let flip_zero = level_high_zero
if level_low_zero > flip_zero
  let flip_zero = level_low_zero
end
if flip_one < 3.24
  let delay_rise_ns = 1000
  let delay_fall_ns = 1000
end
if flip_zero > 0.36
  let delay_fall_ns = 1000
  let delay_rise_ns = 1000
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* settled supply current of one shifter with vddd up, in high and low
meas tran supply_high_one avg i(vflip_high) from=180n to=195n
meas tran supply_low_one avg i(vflip_low) from=180n to=195n
meas tran supply_high_zero avg i(vflip_high) from=280n to=295n
meas tran supply_low_zero avg i(vflip_low) from=280n to=295n
let idle_on_na = abs(supply_high_one)
if abs(supply_low_one) > idle_on_na
  let idle_on_na = abs(supply_low_one)
end
if abs(supply_high_zero) > idle_on_na
  let idle_on_na = abs(supply_high_zero)
end
if abs(supply_low_zero) > idle_on_na
  let idle_on_na = abs(supply_low_zero)
end
let idle_on_na = 1e9 * idle_on_na
echo "idle_on_na = $&idle_on_na"

* charge into the in pin over each edge, over its 1.2 V swing
meas tran charge_rise_high integ i(vcaphigh) from=299n to=399n
meas tran charge_rise_low integ i(vcaplow) from=299n to=399n
meas tran charge_fall_high integ i(vcaphigh) from=399n to=499n
meas tran charge_fall_low integ i(vcaplow) from=399n to=499n
let input_cap_rise_ff = -1e15 * charge_rise_high / 1.2
if -1e15 * charge_rise_low / 1.2 > input_cap_rise_ff
  let input_cap_rise_ff = -1e15 * charge_rise_low / 1.2
end
let input_cap_fall_ff = 1e15 * charge_fall_high / 1.2
if 1e15 * charge_fall_low / 1.2 > input_cap_fall_ff
  let input_cap_fall_ff = 1e15 * charge_fall_low / 1.2
end
let input_cap_ff = input_cap_rise_ff
if input_cap_fall_ff > input_cap_ff
  let input_cap_ff = input_cap_fall_ff
end
echo "input_cap_rise_ff = $&input_cap_rise_ff"
echo "input_cap_fall_ff = $&input_cap_fall_ff"
echo "input_cap_ff = $&input_cap_ff"
.endc
.end
