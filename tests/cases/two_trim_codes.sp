deck with two trim codes
.param trim_code = 8
.param trim_code = 3
r1 a 0 1k
.end
