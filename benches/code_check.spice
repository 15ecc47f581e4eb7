* code3 .. code0 of xdut at each of the moments in checks, against expected
* (four bits a moment, code3 first, 1 for vdd), off by more than 10 percent of top
if length(expected) ne 4 * length(checks)
  echo "error: expected must hold four bits for each moment of checks"
end
let levels = 0 * expected
let k = 0
while k < length(checks)
  let moment = checks[k]
  meas tran level3 find v(xdut.code3) at=$&moment
  meas tran level2 find v(xdut.code2) at=$&moment
  meas tran level1 find v(xdut.code1) at=$&moment
  meas tran level0 find v(xdut.code0) at=$&moment
  let levels[4 * k] = level3
  let levels[4 * k + 1] = level2
  let levels[4 * k + 2] = level1
  let levels[4 * k + 3] = level0
  let k = k + 1
end
let code_errors = 0
let k = 0
while k < length(expected)
  if abs(levels[k] - top * expected[k]) > 0.1 * top
    let code_errors = code_errors + 1
  end
  let k = k + 1
end
