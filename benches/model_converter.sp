rocvga model: converter output and DAC current against vc at one code
.include drive.spice
.param trim_code = 8

* converter and bias lead, in the order vga_core has them, so that a mismatch
* sample draws the same devices here as in the trim search
xconv vdd 0 vc code3 code2 code1 code0 ib_conv iexp_out i0_out converter
xbias vdd 0 iref vcm ib_conv ib_gc ib_ota ib_cmfb ib_ofs bias

* the gain cell's terminations of iexp and i0, at its sizes
xiexp iexp iexp 0 0 sg13_hv_nmos w=60u l=2u ng=6
xi0 i0 i0 i0r 0 sg13_hv_nmos w=4u l=1u
xri0 i0r 0 0 rppd w=0.5u l=136u b=0
viexp iexp_out iexp 0
vi0 i0_out i0 0

vsup vdd 0 {vdd}
iref 0 iref 10u
vgc ib_gc vdd 0
vota ib_ota vdd 0
vcmfb ib_cmfb vdd 0
vofs ib_ofs vdd 0
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}
vvc vc_drive 0 0
rvc vc_drive vc 10k

.control
save i(viexp) i(vi0)
let top = @vsup[dc]
dc vvc 0 $&top 0.01
set wr_singlescale
wrdata converter.dat i(viexp) i(vi0)
.endc
.end
