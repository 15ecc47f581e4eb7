* bits of code3 .. code0 of xdut that leave the rail of expected (code3 first,
* 1 for v(vdd)) by more than 10 percent of top at any time from hold_from to hold_to
if length(expected) ne 4
  echo "error: expected must hold four bits"
end
let short3 = v(vdd) - v(xdut.code3)
let short2 = v(vdd) - v(xdut.code2)
let short1 = v(vdd) - v(xdut.code1)
let short0 = v(vdd) - v(xdut.code0)
if expected[0] = 0
  let short3 = v(xdut.code3)
end
if expected[1] = 0
  let short2 = v(xdut.code2)
end
if expected[2] = 0
  let short1 = v(xdut.code1)
end
if expected[3] = 0
  let short0 = v(xdut.code0)
end
meas tran off3 max short3 from=$&hold_from to=$&hold_to
meas tran off2 max short2 from=$&hold_from to=$&hold_to
meas tran off1 max short1 from=$&hold_from to=$&hold_to
meas tran off0 max short0 from=$&hold_from to=$&hold_to
let hold_errors = 0
if off3 > 0.1 * top
  let hold_errors = hold_errors + 1
end
if off2 > 0.1 * top
  let hold_errors = hold_errors + 1
end
if off1 > 0.1 * top
  let hold_errors = hold_errors + 1
end
if off0 > 0.1 * top
  let hold_errors = hold_errors + 1
end
