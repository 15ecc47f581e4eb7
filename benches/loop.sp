rocvga loop gains at minimum, middle and maximum gain after trim
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

* short gmin steps, as in the gain bench
.option itl2=12

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
vcode3 code3 0 {vdd * floor(trim_code / 8)}
vcode2 code2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vcode1 code1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vcode0 code0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vvc vc_drive 0 0
rvc vc_drive vc 10k
vinp inp_drive 0 {vin_cm}
vinn inn_drive 0 {vin_cm}
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* output stage: the ota drives xdut.outp_break, feedback, cmfb and load hang on outp
voutp outp xdut.outp_break dc 0 ac 0
voutn outn xdut.outn_break dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

* V-I stage: each follower's shunt device gate hangs on fvfp_break
vlocalp xdut.xgc.fvfp_break xdut.xgc.fvfp dc 0 ac 0
vlocaln xdut.xgc.fvfn_break xdut.xgc.fvfn dc 0 ac 0
ilocalp 0 xdut.xgc.fvfp_break dc 0 ac 0
ilocaln 0 xdut.xgc.fvfn_break dc 0 ac 0

* converter: the follower that holds y drives the shunt device at shunt_break.
* the clamp closes through the gate twice, by m1 and by the follower that drives its
* miller capacitor, so both gates hang on gate_break
vfollow xdut.xconv.xevic_shunt_break xdut.xconv.xevic_shunt dc 0 ac 0
ifollow 0 xdut.xconv.xevic_shunt_break dc 0 ac 0
vclamp xdut.xconv.xevic_gate_break xdut.xconv.xevic_gate dc 0 ac 0
iclamp 0 xdut.xconv.xevic_gate_break dc 0 ac 0

* offset loop: the filter drives the injector's gate at gate_break
voffset xdut.xofs.gate_break xdut.xofs.gate dc 0 ac 0
ioffset 0 xdut.xofs.gate_break dc 0 ac 0

.control
set wr_singlescale
let top = @vsup[dc]
let settings = vector(3)
let g = 0
let where = 0
let cm = 0
let phase = 0
let run = 0
let kind = 0
let code_level = 0

* middle gain where iexp is the geometric mean of its ends
save @n.xdut.xgc.xiexp.nsg13_hv_nmos[ids]
dc vvc 0 $&top 0.02
let iexp = @n.xdut.xgc.xiexp.nsg13_hv_nmos[ids]
let middle = sqrt(iexp[0] * iexp[length(iexp) - 1])
meas dc vc_middle when iexp = middle rise = 1
echo "vc_middle = $&vc_middle"
let const.settings[0] = 0
let const.settings[1] = vc_middle
let const.settings[2] = top
save all

while const.g < 3
  let level = const.settings[const.g]
  alter vvc dc = level
  if const.g = 0
    set gain = min
  end
  if const.g = 1
    set gain = mid
  end
  if const.g = 2
    set gain = max
  end

  let const.where = 0
  while const.where < 2
    if const.where = 0
      set loop = output
      set vp = voutp
      set vn = voutn
      set ip = ioutp
      set in = ioutn
      set fp = outp
      set fn = outn
      set rp = xdut.outp_break
      set rn = xdut.outn_break
    else
      set loop = local
      set vp = vlocalp
      set vn = vlocaln
      set ip = ilocalp
      set in = ilocaln
      set fp = xdut.xgc.fvfp_break
      set fn = xdut.xgc.fvfn_break
      set rp = xdut.xgc.fvfp
      set rn = xdut.xgc.fvfn
    end

    let const.cm = 0
    while const.cm < 2
      if const.cm = 0
        set mode = diff
        let const.phase = 180
      else
        set mode = cm
        let const.phase = 0
      end

      * voltage run, from 1 mhz because below it the break at the ota outputs also
      * opens the offset loop, whose integrator sets the phase there
      alter @{$vp}[acmag] = 0.5
      alter @{$vn}[acmag] = 0.5
      alter @{$vn}[acphase] = const.phase
      ac dec 20 1meg 10g
      if const.cm = 0
        let forward = v($fp) - v($fn)
        let back = v($rp) - v($rn)
      else
        let forward = (v($fp) + v($fn)) / 2
        let back = (v($rp) + v($rn)) / 2
      end
      wrdata loop_{$mode}_{$loop}_{$gain}_v.dat forward back
      alter @{$vp}[acmag] = 0
      alter @{$vn}[acmag] = 0

      * current run
      alter @{$ip}[acmag] = 0.5
      alter @{$in}[acmag] = 0.5
      alter @{$in}[acphase] = const.phase
      ac dec 20 1meg 10g
      if const.cm = 0
        let probe = (i($vp) - i($vn)) / 2
        let injected = 0.5 + 0 * probe
      else
        let probe = i($vp) + i($vn)
        let injected = 1 + 0 * probe
      end
      wrdata loop_{$mode}_{$loop}_{$gain}_i.dat probe injected
      alter @{$ip}[acmag] = 0
      alter @{$in}[acmag] = 0
      let const.cm = const.cm + 1
    end
    let const.where = const.where + 1
  end

  * offset loop
  alter @voffset[acmag] = 1
  ac dec 20 10 1g
  let forward = v(xdut.xofs.gate_break)
  let back = v(xdut.xofs.gate)
  wrdata loop_offset_{$gain}_v.dat forward back
  alter @voffset[acmag] = 0
  alter @ioffset[acmag] = 1
  ac dec 20 10 1g
  let probe = i(voffset)
  let injected = 1 + 0 * probe
  wrdata loop_offset_{$gain}_i.dat probe injected
  alter @ioffset[acmag] = 0
  let const.g = const.g + 1
end

* converter loops at the lowest and highest code, the clamp with vc at the supply
while const.run < 8
  if const.run < 4
    set code = code0
    let const.code_level = 0
  else
    set code = code15
    let const.code_level = const.top
  end
  alter vcode3 dc = const.code_level
  alter vcode2 dc = const.code_level
  alter vcode1 dc = const.code_level
  alter vcode0 dc = const.code_level
  let const.kind = const.run - 4 * floor(const.run / 4)
  if const.kind < 3
    set loop = follow
    set vp = vfollow
    set ip = ifollow
    set fp = xdut.xconv.xevic_shunt_break
    set rp = xdut.xconv.xevic_shunt
  else
    set loop = clamp
    set vp = vclamp
    set ip = iclamp
    set fp = xdut.xconv.xevic_gate_break
    set rp = xdut.xconv.xevic_gate
  end
  if const.kind = 0
    set gain = min
    alter vvc dc = 0
  end
  if const.kind = 1
    set gain = mid
    alter vvc dc = const.settings[1]
  end
  if const.kind > 1
    set gain = max
    alter vvc dc = const.top
  end

  alter @{$vp}[acmag] = 1
  ac dec 20 100 10g
  let forward = v($fp)
  let back = v($rp)
  wrdata loop_converter_{$loop}_{$code}_{$gain}_v.dat forward back
  alter @{$vp}[acmag] = 0

  alter @{$ip}[acmag] = 1
  ac dec 20 100 10g
  let probe = i($vp)
  let injected = 1 + 0 * probe
  wrdata loop_converter_{$loop}_{$code}_{$gain}_i.dat probe injected
  alter @{$ip}[acmag] = 0
  let const.run = const.run + 1
end
.endc
.end
