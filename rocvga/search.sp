rocvga trim search

* every part is trimmed once, at 27 C and 3.3 V as at production test, so all
* temperatures and supplies of one part share its code
.temp 27

* converter and bias lead, in the order vga_core has them, so that a mismatch
* sample draws the same devices here as in the benches
xconv vdd 0 vc code3 code2 code1 code0 ib_conv iexp_out i0_out converter
xbias vdd 0 iref vcm ib_conv ib_gc ib_ota ib_cmfb ib_ofs bias

* the gain cell's dc load on iexp and i0 is its two diodes, drawn here at its sizes
xiexp iexp iexp 0 0 sg13_hv_nmos w=60u l=2u ng=6
xi0 i0 i0 0 0 sg13_hv_nmos w=4u l=1u

viexp iexp_out iexp 0
vi0 i0_out i0 0
vsup vdd 0 3.3
iref 0 iref 10u
vgc ib_gc vdd 0
vota ib_ota vdd 0
vcmfb ib_cmfb vdd 0
vofs ib_ofs vdd 0

* vc from 1 V, on the floor at every corner, in 40 mV steps; the window's ends are
* placed between the steps on the smooth curve (rocvga/window.py)
vvc vc_drive 0 0
rvc vc_drive vc 10k

vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

.control
set appendwrite
set wr_singlescale
let code = 0
while code < 16
  let level3 = 3.3 * floor(code / 8)
  let level2 = 3.3 * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = 3.3 * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = 3.3 * (code - 2 * floor(code / 2))
  alter vcode3 dc = level3
  alter vcode2 dc = level2
  alter vcode1 dc = level1
  alter vcode0 dc = level0
  dc vvc 1 3.3 0.04
  wrdata search.dat i(viexp)
  let code = code + 1
end
.endc
