.subckt pair vdd vss bias outa outb
* two unit sources with their cascodes, one to each output
xua sa bias vdd vdd sg13_hv_pmos w=1u l=4u
xca outa cas sa vdd sg13_hv_pmos w=1u l=1u
xub sb bias vdd vdd sg13_hv_pmos w=1u l=4u
xcb outb cas sb vdd sg13_hv_pmos w=1u l=1u
xcasbias cas cas vdd vdd sg13_hv_pmos w=1u l=6u $ diode
xdummy vdd vdd vdd vdd sg13_hv_pmos w=1u l=4u
.ends pair

.subckt top vdd vss bias outa outb
xsources vdd vss bias outa outb pair
xsink outa outa vss vss sg13_hv_nmos w=8u l=2u ng=2
+ as=0
rload outb vss 10k
.ends top
