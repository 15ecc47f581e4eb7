rocvga converter saturation margins at codes 0 and 15, vc at 0 and at the supply
.include ../cells/vga_core.spice
.param vin_cm = 1.3

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vvc vc_drive 0 0
rvc vc_drive vc 10k
vinp inp_drive 0 {vin_cm}
vinn inn_drive 0 {vin_cm}
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* the extracted converter's devices are numbered, so rocvga.saturation finds them by
* their connections and sets probes, the margin (vds - vdsat from the kit's model) and
* the current of each, before the run. The gain cell's steering tail is read from the
* gain cell's schematic, which the benches simulate.
* the record goes to a file, because ngspice's notes on stderr break lines of the log
.control
let top = @vsup[dc]
let code = 0
let end = 0
while const.code < 2
  let level = const.code * const.top
  alter vcode3 dc = level
  alter vcode2 dc = level
  alter vcode1 dc = level
  alter vcode0 dc = level
  let const.end = 0
  while const.end < 2
    alter vvc dc = const.end * const.top
    op
    if const.code = 0
      if const.end = 0
        echo "case code0_vc0" >> saturation.txt
      else
        echo "case code0_vdd" >> saturation.txt
      end
    else
      if const.end = 0
        echo "case code15_vc0" >> saturation.txt
      else
        echo "case code15_vdd" >> saturation.txt
      end
    end
    print $probes >> saturation.txt
    let const.end = const.end + 1
  end
  let const.code = const.code + 1
end
.endc
.end
