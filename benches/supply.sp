rocvga supply ripple into the differential output at maximum gain after trim
.include ../cells/vga_core.spice
.include drive.spice
.param trim_code = 8
.param vin_cm = 1.3

xdut vdd 0 iref vc code3 code2 code1 code0 inp inn outp outn vga_core
vsup vdd 0 dc {vdd} ac 1
iref 0 iref 10u
xcode code3 code2 code1 code0 vdd code_pins code = {trim_code}
vvc vc_drive 0 {vdd}
rvc vc_drive vc 10k

* inputs held at their common mode through 100 ohm per side
vinp inp_drive 0 {vin_cm}
vinn inn_drive 0 {vin_cm}
rinp inp_drive inp 100
rinn inn_drive inn 100
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
ac dec 20 10k 100meg
let ripple = db(v(outp) - v(outn))
meas ac at_100k find ripple at = 100k
meas ac at_1m find ripple at = 1meg
meas ac at_10m find ripple at = 10meg
meas ac worst max ripple
echo "supply_100k_db = $&at_100k"
echo "supply_1m_db = $&at_1m"
echo "supply_10m_db = $&at_10m"
echo "supply_worst_db = $&worst"
.endc
.end
