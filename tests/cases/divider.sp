divider that prints two figures
.include parts/divider_load.spice
v1 a 0 3
r1 a b 2k
xload b 0 divider_load
.control
op
let ratio = v(b) / v(a)
echo "ratio = $&ratio"
echo "half = 0.5"
.endc
.end
