deck without a trim code
r1 a 0 1k
v1 a 0 1
.end
