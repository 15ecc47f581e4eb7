.subckt converter vdd vss vc code3 code2 code1 code0 ib iexp i0
xevic vdd vss vc iexp pdac ndac ib evic
xdac vdd vss code3 code2 code1 code0 ib pdac ndac iexp i0 trim_dac
.ends converter
