rocvga level shifter: power-up with vddd at 0, vdd ramps of 1 us, 10 us, 1 ms and 10 ms, both start levels
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* logic supply off, each input held near 0 by its own buffer, as by a flop of the register
voff vddd_off 0 0
xbufus1high1 in_us1high1 0 vddd_off 0 sg13g2_buf_1
xbufus1high2 in_us1high2 0 vddd_off 0 sg13g2_buf_1
xbufus1low1 in_us1low1 0 vddd_off 0 sg13g2_buf_1
xbufus1low2 in_us1low2 0 vddd_off 0 sg13g2_buf_1
xbufus10high1 in_us10high1 0 vddd_off 0 sg13g2_buf_1
xbufus10high2 in_us10high2 0 vddd_off 0 sg13g2_buf_1
xbufus10low1 in_us10low1 0 vddd_off 0 sg13g2_buf_1
xbufus10low2 in_us10low2 0 vddd_off 0 sg13g2_buf_1
xbufms1high1 in_ms1high1 0 vddd_off 0 sg13g2_buf_1
xbufms1high2 in_ms1high2 0 vddd_off 0 sg13g2_buf_1
xbufms1low1 in_ms1low1 0 vddd_off 0 sg13g2_buf_1
xbufms1low2 in_ms1low2 0 vddd_off 0 sg13g2_buf_1
xbufms10high1 in_ms10high1 0 vddd_off 0 sg13g2_buf_1
xbufms10high2 in_ms10high2 0 vddd_off 0 sg13g2_buf_1
xbufms10low1 in_ms10low1 0 vddd_off 0 sg13g2_buf_1
xbufms10low2 in_ms10low2 0 vddd_off 0 sg13g2_buf_1

* one supply a ramp
vus1 vdd_us1 0 pwl(0 0 1u {vdd})
vus10 vdd_us10 0 pwl(0 0 10u {vdd})
vms1 vdd_ms1 0 pwl(0 0 1m {vdd})
vms10 vdd_ms10 0 pwl(0 0 10m {vdd})

* two shifters of each start level on each ramp
xus1high1 vdd_us1 0 vddd_off in_us1high1 us1high1 vdd_us1 0 level_shift
xus1high2 vdd_us1 0 vddd_off in_us1high2 us1high2 vdd_us1 0 level_shift
xus1low1 vdd_us1 0 vddd_off in_us1low1 us1low1 0 vdd_us1 level_shift
xus1low2 vdd_us1 0 vddd_off in_us1low2 us1low2 0 vdd_us1 level_shift
xus10high1 vdd_us10 0 vddd_off in_us10high1 us10high1 vdd_us10 0 level_shift
xus10high2 vdd_us10 0 vddd_off in_us10high2 us10high2 vdd_us10 0 level_shift
xus10low1 vdd_us10 0 vddd_off in_us10low1 us10low1 0 vdd_us10 level_shift
xus10low2 vdd_us10 0 vddd_off in_us10low2 us10low2 0 vdd_us10 level_shift
xms1high1 vdd_ms1 0 vddd_off in_ms1high1 ms1high1 vdd_ms1 0 level_shift
xms1high2 vdd_ms1 0 vddd_off in_ms1high2 ms1high2 vdd_ms1 0 level_shift
xms1low1 vdd_ms1 0 vddd_off in_ms1low1 ms1low1 0 vdd_ms1 level_shift
xms1low2 vdd_ms1 0 vddd_off in_ms1low2 ms1low2 0 vdd_ms1 level_shift
xms10high1 vdd_ms10 0 vddd_off in_ms10high1 ms10high1 vdd_ms10 0 level_shift
xms10high2 vdd_ms10 0 vddd_off in_ms10high2 ms10high2 vdd_ms10 0 level_shift
xms10low1 vdd_ms10 0 vddd_off in_ms10low1 ms10low1 0 vdd_ms10 level_shift
xms10low2 vdd_ms10 0 vddd_off in_ms10low2 ms10low2 0 vdd_ms10 level_shift

* dac switch gate and wire on each output, wire on each input
vswitch switch 0 0.7
xlus1high1 switch us1high1 switch 0 sg13_hv_nmos w=4u l=1u
xlus1high2 switch us1high2 switch 0 sg13_hv_nmos w=4u l=1u
xlus1low1 switch us1low1 switch 0 sg13_hv_nmos w=4u l=1u
xlus1low2 switch us1low2 switch 0 sg13_hv_nmos w=4u l=1u
xlus10high1 switch us10high1 switch 0 sg13_hv_nmos w=4u l=1u
xlus10high2 switch us10high2 switch 0 sg13_hv_nmos w=4u l=1u
xlus10low1 switch us10low1 switch 0 sg13_hv_nmos w=4u l=1u
xlus10low2 switch us10low2 switch 0 sg13_hv_nmos w=4u l=1u
xlms1high1 switch ms1high1 switch 0 sg13_hv_nmos w=4u l=1u
xlms1high2 switch ms1high2 switch 0 sg13_hv_nmos w=4u l=1u
xlms1low1 switch ms1low1 switch 0 sg13_hv_nmos w=4u l=1u
xlms1low2 switch ms1low2 switch 0 sg13_hv_nmos w=4u l=1u
xlms10high1 switch ms10high1 switch 0 sg13_hv_nmos w=4u l=1u
xlms10high2 switch ms10high2 switch 0 sg13_hv_nmos w=4u l=1u
xlms10low1 switch ms10low1 switch 0 sg13_hv_nmos w=4u l=1u
xlms10low2 switch ms10low2 switch 0 sg13_hv_nmos w=4u l=1u
xwus1high1 us1high1 0 cparasitic c=10f
xwus1high2 us1high2 0 cparasitic c=10f
xwus1low1 us1low1 0 cparasitic c=10f
xwus1low2 us1low2 0 cparasitic c=10f
xwus10high1 us10high1 0 cparasitic c=10f
xwus10high2 us10high2 0 cparasitic c=10f
xwus10low1 us10low1 0 cparasitic c=10f
xwus10low2 us10low2 0 cparasitic c=10f
xwms1high1 ms1high1 0 cparasitic c=10f
xwms1high2 ms1high2 0 cparasitic c=10f
xwms1low1 ms1low1 0 cparasitic c=10f
xwms1low2 ms1low2 0 cparasitic c=10f
xwms10high1 ms10high1 0 cparasitic c=10f
xwms10high2 ms10high2 0 cparasitic c=10f
xwms10low1 ms10low1 0 cparasitic c=10f
xwms10low2 ms10low2 0 cparasitic c=10f

xwinus1high1 in_us1high1 0 cparasitic c=5f
xwinus1high2 in_us1high2 0 cparasitic c=5f
xwinus1low1 in_us1low1 0 cparasitic c=5f
xwinus1low2 in_us1low2 0 cparasitic c=5f
xwinus10high1 in_us10high1 0 cparasitic c=5f
xwinus10high2 in_us10high2 0 cparasitic c=5f
xwinus10low1 in_us10low1 0 cparasitic c=5f
xwinus10low2 in_us10low2 0 cparasitic c=5f
xwinms1high1 in_ms1high1 0 cparasitic c=5f
xwinms1high2 in_ms1high2 0 cparasitic c=5f
xwinms1low1 in_ms1low1 0 cparasitic c=5f
xwinms1low2 in_ms1low2 0 cparasitic c=5f
xwinms10high1 in_ms10high1 0 cparasitic c=5f
xwinms10high2 in_ms10high2 0 cparasitic c=5f
xwinms10low1 in_ms10low1 0 cparasitic c=5f
xwinms10low2 in_ms10low2 0 cparasitic c=5f

.control
save vdd_us1 vdd_us10 vdd_ms1 vdd_ms10 vus1#branch vus10#branch vms1#branch vms10#branch
+ us1high1 us1high2 us1low1 us1low2 us10high1 us10high2 us10low1 us10low2
+ ms1high1 ms1high2 ms1low1 ms1low2 ms10high1 ms10high2 ms10low1 ms10low2

* a 20 us step let a latch near its decision jump to the wrong state at ss,
* -40 C, so the step is held to 2 us
tran 100n 12m 0 2u

* each output at its rail from 90 percent of its ramp on
let short_us1high1 = v(vdd_us1) - v(us1high1)
let short_us1high2 = v(vdd_us1) - v(us1high2)
let short_us10high1 = v(vdd_us10) - v(us10high1)
let short_us10high2 = v(vdd_us10) - v(us10high2)
let short_ms1high1 = v(vdd_ms1) - v(ms1high1)
let short_ms1high2 = v(vdd_ms1) - v(ms1high2)
let short_ms10high1 = v(vdd_ms10) - v(ms10high1)
let short_ms10high2 = v(vdd_ms10) - v(ms10high2)
meas tran off_us1high1 max short_us1high1 from=0.9u to=12m
meas tran off_us1high2 max short_us1high2 from=0.9u to=12m
meas tran off_us1low1 max v(us1low1) from=0.9u to=12m
meas tran off_us1low2 max v(us1low2) from=0.9u to=12m
meas tran off_us10high1 max short_us10high1 from=9u to=12m
meas tran off_us10high2 max short_us10high2 from=9u to=12m
meas tran off_us10low1 max v(us10low1) from=9u to=12m
meas tran off_us10low2 max v(us10low2) from=9u to=12m
meas tran off_ms1high1 max short_ms1high1 from=0.9m to=12m
meas tran off_ms1high2 max short_ms1high2 from=0.9m to=12m
meas tran off_ms1low1 max v(ms1low1) from=0.9m to=12m
meas tran off_ms1low2 max v(ms1low2) from=0.9m to=12m
meas tran off_ms10high1 max short_ms10high1 from=9m to=12m
meas tran off_ms10high2 max short_ms10high2 from=9m to=12m
meas tran off_ms10low1 max v(ms10low1) from=9m to=12m
meas tran off_ms10low2 max v(ms10low2) from=9m to=12m
meas tran top find v(vdd_ms10) at=11.9m
let offsets = vector(16)
let offsets[0] = off_us1high1
let offsets[1] = off_us1high2
let offsets[2] = off_us1low1
let offsets[3] = off_us1low2
let offsets[4] = off_us10high1
let offsets[5] = off_us10high2
let offsets[6] = off_us10low1
let offsets[7] = off_us10low2
let offsets[8] = off_ms1high1
let offsets[9] = off_ms1high2
let offsets[10] = off_ms1low1
let offsets[11] = off_ms1low2
let offsets[12] = off_ms10high1
let offsets[13] = off_ms10high2
let offsets[14] = off_ms10low1
let offsets[15] = off_ms10low2
let powerup_errors = 0
let powerup_offset_v = 0
let k = 0
while k < 16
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

* settled supply current of one shifter, vddd off
meas tran supply_us1 avg i(vus1) from=11.5m to=12m
meas tran supply_us10 avg i(vus10) from=11.5m to=12m
meas tran supply_ms1 avg i(vms1) from=11.5m to=12m
meas tran supply_ms10 avg i(vms10) from=11.5m to=12m
let idle_off_na = abs(supply_us1)
if abs(supply_us10) > idle_off_na
  let idle_off_na = abs(supply_us10)
end
if abs(supply_ms1) > idle_off_na
  let idle_off_na = abs(supply_ms1)
end
if abs(supply_ms10) > idle_off_na
  let idle_off_na = abs(supply_ms10)
end
let idle_off_na = 1e9 * idle_off_na / 4
echo "idle_off_na = $&idle_off_na"
.endc
.end
