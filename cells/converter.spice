.subckt converter vdd vss vc code3 code2 code1 code0 ib iexp i0
xevic vdd vss vc iexp pdac ndac ib evic
xdac vdd vss code3 code2 code1 code0 ib pdac ndac iexp i0 trim_dac

* wire loads
xwexp iexp vss cparasitic c=20f
xwi0 i0 vss cparasitic c=10f
xwib ib vss cparasitic c=10f
xwpdac pdac vss cparasitic c=20f
xwndac ndac vss cparasitic c=20f
.ends converter
