code check on known levels: code 8, then 5 where 7 is expected
.subckt levels dummy
v3 code3 0 pwl(0 3.3 1u 3.3 1.01u 0)
v2 code2 0 pwl(0 0 1u 0 1.01u 2.9)
v1 code1 0 pwl(0 0 1u 0 1.01u 0)
v0 code0 0 pwl(0 0 1u 0 1.01u 3.0)
r dummy 0 1k
.ends levels
xdut dummy levels
vsup vdd 0 3.3
.control
tran 10n 2u
let top = 3.3
let checks = 0 * vector(2)
let checks[0] = 0.5u
let checks[1] = 1.5u
let expected = 0 * vector(8)
let expected[0] = 1
let expected[5] = 1
let expected[6] = 1
let expected[7] = 1
.include ../../benches/code_check.spice
echo "code_errors = $&code_errors"
.endc
.end
