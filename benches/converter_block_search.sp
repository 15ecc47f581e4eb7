rocvga converter block: output current at every code, ideal sources around the converter

* trimmed once at 27 C and 3.3 V, as the project's own search
.temp 27

xconv vdd 0 vc code3 code2 code1 code0 ib iexp_out i0_out converter

* the gain cell holds iexp near 0.7 V and i0 near 0.75 V
viexp iexp_out 0 0.7
vi0 i0_out 0 0.75
vsup vdd 0 3.3
iib ib 0 10u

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
