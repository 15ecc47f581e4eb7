.subckt rocvga vdd vss vddd iref vc inp inn outp outn clk rst_n load trim3 trim2 trim1 trim0

* the core leads, so that a mismatch sample draws its devices as in the trim search
xcore vdd vss iref vc code3 code2 code1 code0 inp inn outp outn vga_core

* trim register on vddd
xlogic clk rst_n load trim3 trim2 trim1 trim0 logic3 logic2 logic1 logic0 vddd vss trim_reg

* code to vdd levels, powering up at code 8
xshift3 vdd vss vddd logic3 code3 vdd vss level_shift
xshift2 vdd vss vddd logic2 code2 vss vdd level_shift
xshift1 vdd vss vddd logic1 code1 vss vdd level_shift
xshift0 vdd vss vddd logic0 code0 vss vdd level_shift

* wire loads
xwclk clk vss cparasitic c=10f
xwreset rst_n vss cparasitic c=5f
xwload load vss cparasitic c=5f
xwtrim3 trim3 vss cparasitic c=5f
xwtrim2 trim2 vss cparasitic c=5f
xwtrim1 trim1 vss cparasitic c=5f
xwtrim0 trim0 vss cparasitic c=5f
xwlogic3 logic3 vss cparasitic c=5f
xwlogic2 logic2 vss cparasitic c=5f
xwlogic1 logic1 vss cparasitic c=5f
xwlogic0 logic0 vss cparasitic c=5f
xwcode3 code3 vss cparasitic c=10f
xwcode2 code2 vss cparasitic c=10f
xwcode1 code1 vss cparasitic c=10f
xwcode0 code0 vss cparasitic c=10f
.ends rocvga
