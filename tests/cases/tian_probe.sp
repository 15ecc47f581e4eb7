double injection on a loop of known gain
* a transconductor into ra || ca, a buffer with 100 ohm out, then rb into cb:
* T = gm ra / (1 + s ra ca) / (1 + s (rb + 100) cb)
.param gm=1m ra=100k ca=1.59p rb=1k cb=1.59p
g1 a 0 f 0 {gm}
ra a 0 {ra}
ca a 0 {ca}
e1 e 0 a 0 1
ro e r 100
vz fb r dc 0 ac 0
iz 0 fb dc 0 ac 0
rb fb f {rb}
cb f 0 {cb}
.control
set wr_singlescale
alter @vz[acmag] = 1
alter @iz[acmag] = 0
ac dec 20 1k 10g
let forward = v(fb)
let back = v(r)
wrdata loop_diff_known_v.dat forward back
wrdata loop_cm_known_v.dat forward back
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 1k 10g
let probe = i(vz)
let injected = 1 + 0 * probe
wrdata loop_diff_known_i.dat probe injected
wrdata loop_cm_known_i.dat probe injected
.endc
.end
