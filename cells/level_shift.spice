.subckt level_shift vdd vss vddd in out start startb

* out follows in, and powers up to the level of start while vddd is off: tie
* start to vdd and startb to vss for a 1, or the other way round for a 0

* pull-downs, gates at vddd levels only
xna a in vss vss sg13_hv_nmos w=6u l=0.6u $ beats the latch pmos with 0.4 V of overdrive at ss, -40 C
xnb b vddd in vss sg13_hv_nmos w=6u l=0.6u $ sinks into the driver while in is low, vgs 0 with in high

* latch
xpa a b vdd vdd sg13_hv_pmos w=0.5u l=2u $ weak so that the pull-downs win; w=0.7u l=1u no longer flips
xpb b a vdd vdd sg13_hv_pmos w=0.5u l=2u
xka a b vss vss sg13_hv_nmos w=0.5u l=0.6u $ keepers hold the low node while vddd is off
xkb b a vss vss sg13_hv_nmos w=0.5u l=0.6u

* power-up state
* With vddd off the latch decides at a few hundred mV of vdd, where only leakage
* flows. Each leaker is an hv pmos held off by its gate at vdd, from a latch node to
* the start pin of the level that the node must take, so the node that must rise
* gets a leakage well above the latch's own mismatch. The cmim carry fast ramps.
xla a vdd startb vdd sg13_hv_pmos w=6u l=0.5u $ 40 to 50 pA at ff, 85 C, as much as a latch pmos at vdd = 0.2 V
xlb b vdd start vdd sg13_hv_pmos w=6u l=0.5u
xca a startb cap_cmim w=2u l=2u $ 7 fF
xcb b start cap_cmim w=2u l=2u

* output to the dac switch gate
xno out a vss vss sg13_hv_nmos w=2u l=0.6u $ low threshold for the slower falling edge
xpo out a vdd vdd sg13_hv_pmos w=1u l=0.5u

.ends level_shift
