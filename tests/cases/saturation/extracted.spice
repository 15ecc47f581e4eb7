* top, extracted
.subckt top vdd vss bias outa outb
X0 vdd vdd vdd vdd sg13_hv_pmos w=1u l=4u
X1 net_1 bias vdd vdd sg13_hv_pmos ad=0.34p w=1u l=4u
X2 outa xsources_cas net_1 vdd sg13_hv_pmos w=1u l=1u
X3 vdd bias net_7 vdd sg13_hv_pmos w=1u l=4u
X4 outb xsources_cas net_7 vdd sg13_hv_pmos w=1u l=1u
X5 xsources_cas xsources_cas vdd vdd sg13_hv_pmos w=1u l=6u
X6 outa outa vss vss sg13_hv_nmos w=4u l=2u
X7 vss outa outa vss sg13_hv_nmos w=4u l=2u
X8 outb vss vss rppd w=0.5u l=9u b=9
Cw0 outa vss 1.5e-15
.ends top
