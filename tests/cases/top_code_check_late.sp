code check at a moment after the end of the run
.subckt levels dummy
v3 code3 0 3.3
v2 code2 0 0
v1 code1 0 0
v0 code0 0 0
r dummy 0 1k
.ends levels
xdut dummy levels
.control
tran 10n 1u
let top = 3.3
let checks = 0 * vector(2)
let checks[0] = 0.5u
let checks[1] = 2u
let expected = 0 * vector(8)
let expected[0] = 1
let expected[4] = 1
.include ../../benches/code_check.spice
echo "code_errors = $&code_errors"
.endc
.end
