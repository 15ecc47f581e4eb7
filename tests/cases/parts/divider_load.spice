.subckt divider_load p m
r1 p m 1k
.ends divider_load
