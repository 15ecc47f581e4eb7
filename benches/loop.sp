rocvga loop gains at minimum, middle and maximum gain after trim
.include ../cells/converter.spice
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

.control
set wr_singlescale
let top = @vsup[dc]
let settings = vector(3)
let g = 0
let where = 0
let cm = 0
let phase = 0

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

      * voltage run
      alter @{$vp}[acmag] = 0.5
      alter @{$vn}[acmag] = 0.5
      alter @{$vn}[acphase] = const.phase
      ac dec 20 10k 10g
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
      ac dec 20 10k 10g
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
  let const.g = const.g + 1
end
.endc
.end
