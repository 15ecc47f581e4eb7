rocvga function bench: vga_core at the trimmed code, for the small-signal law that places the steps
* sourced in the run folder, where the bench's command copies this deck and
* vga_core, because an ngspice control block cannot name the project's folder
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include vga_core.spice
.param vin_cm = 1.3

* short gmin steps, as in the gain bench
.option itl2=12

xcore vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 {vdd}
iref 0 iref 10u
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vvc vc_drive 0 dc 0
rvc vc_drive vc 10k
vinp inp_drive 0 dc {vin_cm} ac 0.5
vinn inn_drive 0 dc {vin_cm} ac 0.5 180
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p
.end
