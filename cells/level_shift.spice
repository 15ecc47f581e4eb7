.subckt level_shift vdd vss vddd in out start startb

* out follows in, and powers up to the level of start while vddd is off: tie
* start to vdd and startb to vss for a 1, or the other way round for a 0. Both
* pull-downs are off then, so the two cmim decide the latch, one coupling its
* node up with the vdd ramp and the other holding its node at vss

* pull-downs, gates at vddd levels only
xna a in vss vss sg13_hv_nmos w=6u l=0.6u $ beats the latch pmos with 0.4 V of overdrive at ss, -40 C
xnb b vddd in vss sg13_hv_nmos w=6u l=0.6u $ sinks into the driver while in is low, vgs 0 with in high

* latch
xpa a b vdd vdd sg13_hv_pmos w=0.5u l=2u $ weak so that the pull-downs win; w=0.7u l=1u no longer flips
xpb b a vdd vdd sg13_hv_pmos w=0.5u l=2u
xka a b vss vss sg13_hv_nmos w=0.5u l=0.6u $ keepers hold the low node while vddd is off
xkb b a vss vss sg13_hv_nmos w=0.5u l=0.6u

* power-up state
xca a startb cap_cmim w=2u l=2u $ 7 fF, over 30 times the stray imbalance that sets the state without it
xcb b start cap_cmim w=2u l=2u

* output to the dac switch gate
xno out a vss vss sg13_hv_nmos w=2u l=0.6u $ low threshold for the slower falling edge
xpo out a vdd vdd sg13_hv_pmos w=1u l=0.5u

.ends level_shift
