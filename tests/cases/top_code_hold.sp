code hold on known levels: code 8 held, with a dip on code3 and a glitch on code0
.subckt levels dummy
v3 code3 0 pwl(0 0 1u 3.3 2u 3.3 2.1u 2.9 2.2u 3.3)
v2 code2 0 pwl(0 0 1u 0 3u 0.3)
v1 code1 0 pwl(0 0 1u 0)
v0 code0 0 pwl(0 0 1u 0 2.5u 0 2.6u 0.5 2.7u 0)
r dummy 0 1k
.ends levels
xdut dummy levels
vsup vdd 0 pwl(0 0 1u 3.3)
.control
tran 10n 4u
let top = 3.3
let expected = 0 * vector(4)
let expected[0] = 1
let hold_from = 1u
let hold_to = 4u
.include ../../benches/code_hold.spice
echo "hold_errors = $&hold_errors"
.endc
.end
