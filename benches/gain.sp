rocvga gain at 1 MHz against vc after trim
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

* gmin stepping widens its steps only after one that took at most itl2 / 4 iterations.
* At 12 an operating point of the core takes 480 to 720 iterations at the corners,
* against 860 to 1190 at the default of 50 and up to 2180 at 10.
.option itl2=12

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}
vvc vc_drive 0 0
rvc vc_drive vc 10k

* input through 100 ohm per side, output into 0.3 pF per side
vinp inp_drive 0 dc {vin_cm} ac 0.5
vinn inn_drive 0 dc {vin_cm} ac 0.5 180
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
let top = @vsup[dc]

* vc on a 5 mV grid, measured at every 0.1 V and then in 20 mV and 5 mV steps over
* two intervals either side of the turn-on and of the clamp corner. The window's ends
* and the drop lie there, and the gain moves by up to 0.12 dB in 10 mV at the corner.
let fine = 0.005
let cells = 1 + floor(top / fine + 0.5)
let vc = vector(cells) * fine
let vc[cells - 1] = top
let gain = vector(cells)
let iexp = vector(cells)
let i0 = vector(cells)
let measured = 0 * vector(cells)
let wanted = 0 * vector(cells)
let order = vector(cells)
let strides = vector(3)
let strides[0] = 20
let strides[1] = 4
let strides[2] = 1
let k = 0
while k < cells
  if k - 20 * floor(k / 20) = 0
    let wanted[k] = 1
  end
  let k = k + 1
end
let wanted[cells - 1] = 1

* only the ports are kept, and each point's plot is dropped, to hold memory near 40 MB
save v(outp) v(outn) v(inp) v(inn)
let pass = 0
while pass < 3
  let k = 0
  while k < cells
    if wanted[k] > measured[k]
      let level = vc[k]
      alter vvc dc = level
      ac lin 1 1meg 1meg
      let const.gain[k] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
      let const.iexp[k] = @n.xdut.xgc.xiexp.nsg13_hv_nmos[ids]
      let const.i0[k] = @n.xdut.xgc.xi0.nsg13_hv_nmos[ids]
      let const.measured[k] = 1
      destroy
    end
    let k = k + 1
  end

  * measured points in order of vc
  let count = 0
  let k = 0
  while k < cells
    if measured[k] = 1
      let order[count] = k
      let count = count + 1
    end
    let k = k + 1
  end
  let pass = pass + 1
  if pass = 3
    break
  end
  let stride = strides[pass]

  * turn-on: the first point 3 mdB above the floor, with an interval either side
  let on = 0
  let j = 1
  while j < count
    let at = order[j]
    if gain[at] - gain[0] > 0.003
      let on = j
      break
    end
    let j = j + 1
  end

  * clamp corner: the first interval above the turn-on that rises less than 2 dB/V
  let flat = count - 1
  let j = on
  while j < count - 1
    let at = order[j]
    let after = order[j + 1]
    if (gain[after] - gain[at]) / (vc[after] - vc[at]) < 2
      let flat = j
      break
    end
    let j = j + 1
  end

  if on > 0
    let corners = vector(2)
    let corners[0] = on
    let corners[1] = flat
    let c = 0
    while c < 2
      let middle = corners[c]
      let from = order[middle - 1]
      let to = order[count - 1]
      if middle + 1 < count
        let to = order[middle + 1]
      end
      let k = from
      while k <= to
        let wanted[k] = 1
        let k = k + stride
      end
      let c = c + 1
    end
  end
end

let sweep = vector(count)
let law = vector(count)
let current = vector(count)
let reference = vector(count)
let j = 0
while j < count
  let at = order[j]
  let sweep[j] = vc[at]
  let law[j] = gain[at]
  let current[j] = iexp[at]
  let reference[j] = i0[at]
  let j = j + 1
end
setplot const
setscale sweep
set wr_singlescale
wrdata law.dat law current reference
.endc
.end
