# rocvga

rocvga is a dB-linear variable-gain amplifier for the receive AGC loop of an optical-link
chip. Its gain rises linearly in dB with a control voltage vc over more than 15 dB. It is
built on IHP SG13G2 with sg13_hv devices only, for a 3.0 to 3.6 V supply and -40 to 85 C.
The reference current (10 uA) and the clock come from the chip around it.

On a fresh clone, `make gain` draws the converter, trims the part and prints the trimmed
gain law at tt (about a minute on one core). `make test` runs the unit tests and the
whole sign-off of every configuration in `signoff/` (about 14 minutes on 8 cores). Both
need `signoff`, ngspice, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`, and `make test`
also needs Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`.

The control path is an exponential V-I converter on a composite NMOS pair (after
"dB-Linear V-I Converter Using Composite NMOS Transistor", Duong, Nguyen, Duong and Lee,
Sections III and IV). Its output follows the modified expansion k + ax + (ax)^2/2, whose
constant term comes from a 4-bit current DAC. Every part is trimmed once, at 27 C and
3.3 V, to the code that gives the widest range within 0.5 dB of an exponential. The
signal path is a translinear gain cell whose gain is the ratio of the converter's output
iexp to the DAC current I0, followed by a fully differential folded-cascode OTA with
resistive feedback.

```
 trim[3:0] load clk rst_n (vddd)
        |
   trim_reg --code[3:0]--> level_shift x4 --code_hv[3:0] (vdd)--+
                                                               v
 vc ---------------------------> converter (evic + trim_dac) --iexp, I0--+
 iref --> bias --(10 uA to each block, vcm = vdd/2)                      v
 inp, inn ----------------------------------------------------------> gain_cell --sump, sumn--> ota + cmfb + feedback --> outp, outn
                                                                            ^                                     |
                                                                            +----------- offset_loop <------------+
```

The gain is A = (R_f / R_deg)(I_T / I_B) = 4 x (5 iexp) / (25 I0) = 0.8 iexp / I0, less the
gain cell's compression. The trim code moves the gain curve along vc but not its level.
The offset loop integrates the differential output against vcm and steers a small current
into the summing nodes, which cancels the DC offset of the gain cell with a high-pass
corner near 40 kHz.

## Blocks

Each block is one hand-written ngspice subcircuit in `cells/`.

| block | function | current at tt |
|---|---|---|
| bias | 10 uA NMOS reference mirrored to each block (drawn through the blocks), vcm from a 2 x 100 kohm rppd divider | 17 uA |
| evic | composite NMOS pair, mirror of Id1 to the output, sink at Y, follower holding Y, clamp of iexp near 11.5 I0 whose Miller capacitor hangs on a follower of M1's gate | 4 to 88 uA |
| trim_dac | I0 = 1.6 to 6.4 uA from cascoded PMOS unit sources (5 base units, bits 1, 2, 4, 8), copies to the converter and to the gain cell | 27 uA |
| converter | evic and trim_dac, drawn as one cell (`layout/`) | |
| gain_cell | folded flipped-voltage-follower V-I stage (R_deg = 3.34 kohm, I_B = 25 I0, degenerated bias sinks and follower loads), NMOS diode loads, steering pair with I_T = 5 iexp, cascoded outputs, degenerated PMOS return sources | 0.38 to 1.1 mA |
| ota | fully differential folded cascode, NMOS input pair | 405 uA |
| cmfb | resistive output common-mode sense and PMOS error pair driving the OTA's sinks | 80 uA |
| feedback | 13.4 kohm rppd in parallel with 210 fF cmim, each output to the opposite summing node | |
| offset_loop | integrator (560 kohm, 2 pF) of outp - outn against vcm, clamped, a 640 kHz low-pass, and a degenerated injector (20 uA tail, about 27 uS) into sump and sumn with its common-mode current returned | 40 uA |
| vga_core | all of the above, wiring only | |
| level_shift | vddd to vdd shifter for one code bit, cross-coupled hv PMOS with NMOS keepers, powering up to the level of its start pin by an off hv PMOS leaker from each latch node to its start level, with a 7 fF cmim for fast ramps | below 0.3 nA |
| trim_reg | `rtl/trim_reg.sv`: code register, reset to 8, load through two synchroniser flops and an edge flop | 3.5 uA average while clocked |
| rocvga | vga_core, trim_reg and four level shifters, wiring only | |

The converter is drawn with the kit's PCells by `layout/converter.py` (`make layout`), and
every bench simulates its extraction. The other blocks are simulated from their schematic
netlists. The layout and its own rule checks are described in `layout/README.md`.

![converter layout](layout/converter.png)

The picture is generated from the GDS by `layout/render.py`.

## Ports of rocvga

| pin | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | trim logic supply, may come up after vdd |
| iref | input | about 0.82 V | 10 uA reference current |
| vc | input | 0 to vdd | gain control; the gain never falls as vc rises and is flat below about 1.5 V and above the clamp |
| inp, inn | input | common mode 1.2 to 1.4 V | differential input |
| outp, outn | output | common mode vdd/2 | differential output into 0.3 pF per side |
| trim3 .. trim0 | input | vddd | trim code, taken on a load pulse |
| load | input | vddd | load strobe; trim is taken on the third clock edge after load rises |
| rst_n | input | vddd | reset, active low, sets the code to 8 |
| clk | input | vddd | 50 MHz clock, needed only while a code is loaded |

vga_core has the code at vdd levels on code3 .. code0 in place of the logic pins, and is
what the DC, AC and noise benches use. The function and startup benches use rocvga.

## Results

The datasheet, `doc/datasheet.rst`, gives every row's least, typical and greatest figure
over its corners or samples, with the run that made them, the curves and the rows not
met. Every locked row and every own row is met. The noise stretch row is missed at
25.4 nV/rtHz against 20 nV/rtHz and gates nothing. `signoff/pending` holds that row and
the trim logic block's minimum density and coverage rules, which the chip's fill meets.

The figures come from the CI run of commit e5ddf3d (`time .ci/run` in a clean clone with
an empty HOME, 952 s on 8 cores, of which 69 s for `make gain`, with 104.5 minutes of user
time and 2.6 of system time), which ended SIGNOFF PASS on both configurations.

Each row's least, typical (tt, or the median of mismatch samples) and greatest figure over
its corners or samples. "extracted converter, schematic elsewhere" marks the whole core or
a bench around the converter, with the converter simulated from its extracted layout and
every other block from its schematic with estimated wire loads.

<!-- results: generated by scripts/characteristics.py; do not edit -->

From the values of the CI run of commit e5ddf3d (.ci/run in a clean clone with an empty HOME, 952 s on 8 cores with 104.5 minutes of user time).

| row | parameter | condition | min | typ | max | unit | from |
|---|---|---|---|---|---|---|---|
| gain_span | gain span within 1 dB of a line | after trim, every corner | 20.3 | 20.87 | 21.06 | dB | extracted converter, schematic elsewhere |
| gain_low | lowest gain in that span | every corner | -2.91 | -2.741 | -2.28 | dB | extracted converter, schematic elsewhere |
| gain_high | highest gain in that span | every corner | 18.02 | 18.13 | 18.15 | dB | extracted converter, schematic elsewhere |
| gain_span_mismatch | gain span, mismatch | 10 seeds at tt | 20.65 | 20.8 | 21.08 | dB | extracted converter, schematic elsewhere |
| converter_range | converter range within 0.5 dB | after trim, every corner | 18.98 | 19.64 | 20.66 | dB | extracted converter, schematic elsewhere |
| converter_mismatch | converter range, mismatch | 30 seeds at tt | 19.54 | 19.63 | 19.71 | dB | extracted converter, schematic elsewhere |
| bandwidth | -3 dB bandwidth | maximum gain, 0.3 pF per side, slow corners | 32.21 |  | 37.71 | MHz | extracted converter, schematic elsewhere |
| pm_diff | differential phase margin | minimum, middle and maximum gain | 72.72 | 74.04 | 75.25 | deg | extracted converter, schematic elsewhere |
| pm_cm | common-mode phase margin | minimum, middle and maximum gain | 67.36 | 69.5 | 70.8 | deg | extracted converter, schematic elsewhere |
| pm_offset | offset loop phase margin | minimum, middle and maximum gain | 85 | 85.2 | 85.42 | deg | extracted converter, schematic elsewhere |
| pm_converter | converter loops' phase margin | lowest and highest code | 62.59 | 66.75 | 72.94 | deg | extracted converter, schematic elsewhere |
| thd | THD | 200 mVpp output, middle gain, 1 MHz, tt | -64.52 | -64.52 | -64.52 | dB | extracted converter, schematic elsewhere |
| thd_headroom | THD | 200 mVpp input, minimum gain, code 3, tt | -47.85 | -47.85 | -47.85 | dB | extracted converter, schematic elsewhere |
| power | supply power | worst gain, tt | 4.509 | 4.509 | 4.509 | mW | extracted converter, schematic elsewhere |
| power_mismatch | supply power, mismatch | worst gain, 10 seeds at tt, each at its own code | 4.375 | 4.632 | 4.744 | mW | extracted converter, schematic elsewhere |
| power_top | supply power | code 15, worst gain, 3.6 V, -40 and 85 C, each process | 7.253 |  | 7.433 | mW | extracted converter, schematic elsewhere |
| noise | input-referred noise | 10 MHz, maximum gain, tt | 25.35 | 25.35 | 25.35 | nV/rtHz | extracted converter, schematic elsewhere |
| offset | output offset | worst over vc, every corner | 0.4431 | 0.9145 | 1.427 | mV | extracted converter, schematic elsewhere |
| offset_mismatch | output offset, mismatch | worst over vc, 30 seeds at tt | 0.06704 | 1.268 | 3.657 | mV | extracted converter, schematic elsewhere |
| startup | start-up time | supply ramp to 1 percent | 4.567 | 4.845 | 5.291 | us | extracted converter, schematic elsewhere |
| function | gain span in transient | whole circuit, every corner | 16.01 | 16.06 | 16.09 | dB | extracted converter, schematic elsewhere |
| function_typical | gain-law error in transient | whole circuit, tt | 0.5229 | 0.5229 | 0.5229 | dB | extracted converter, schematic elsewhere |
| function_low | lowest gain in transient | whole circuit, vc of 1.5, 2.25 and 3 V, tt | -2.742 | -2.742 | -2.742 | dB | extracted converter, schematic elsewhere |
| function_high | highest gain in transient | whole circuit, vc of 1.5, 2.25 and 3 V, tt | 18.16 | 18.16 | 18.16 | dB | extracted converter, schematic elsewhere |
| model | model against transistors | gain law, every corner | 0.04664 | 0.06832 | 0.07947 | dB | model |
| gain_low_mismatch | lowest gain, mismatch | 10 seeds at tt | -2.977 | -2.712 | -2.33 | dB | extracted converter, schematic elsewhere |
| gain_high_mismatch | highest gain, mismatch | 10 seeds at tt | 17.8 | 18.12 | 18.46 | dB | extracted converter, schematic elsewhere |
| pm_diff_mismatch | differential phase margin, mismatch | 10 seeds at tt | 73.98 | 74.12 | 74.24 | deg | extracted converter, schematic elsewhere |
| pm_cm_mismatch | common-mode phase margin, mismatch | 10 seeds at tt | 68.98 | 69.31 | 69.7 | deg | extracted converter, schematic elsewhere |
| converter_vy | movement of node Y | vc from 0 to vdd | 1.872 | 1.872 | 1.953 | mV | extracted converter, schematic elsewhere |
| gain_never_falls | largest fall of gain with rising vc | vc from 0 to vdd | 0.002645 | 0.003816 | 0.00428 | dB | extracted converter, schematic elsewhere |
| gain_clamp | largest iexp / I0 | vc from 0 to vdd | 11.7 | 11.82 | 11.89 |  | extracted converter, schematic elsewhere |
| converter_saturation | least saturation margin, vds - vdsat | converter sources and steering tail, codes 0 and 15, vc at 0 and vdd | 0.05217 | 0.05217 | 0.05713 | V | extracted converter, schematic elsewhere |
| gaincell_gm | V-I stage Gm x R_deg | codes 0 and 15 | 0.9918 | 0.9933 | 0.9959 |  | extracted converter, schematic elsewhere |
| offset_injector_range | offset loop injector range a side | block between ideal sources | 8.912 | 9.881 | 10.07 | uA | schematic |
| level_shift_rise | level shifter delay, rising | vdd 3.6 V, vddd 1.08 V | 1.008 | 1.424 | 2.111 | ns | schematic |
| level_shift_fall | level shifter delay, falling | vdd 3.6 V, vddd 1.08 V | 2.058 | 2.842 | 3.823 | ns | schematic |
| level_shift_powerup | shifters off their start level at power-up | vddd at 0, vdd ramps of 1 us to 10 ms | 0 | 0 | 0 |  | schematic |
| level_shift_powerup_mismatch | shifters off their start level, mismatch | 10 seeds at tt | 0 | 0 | 0 |  | schematic |
| level_shift_powerup_hot | shifters off their start level, mismatch | 30 seeds at ff, 3.6 V, 85 C | 0 | 0 | 0 |  | schematic |
| level_shift_idle | level shifter supply current, settled | vddd up | 4.796e-05 | 0.005744 | 0.02378 | nA | schematic |
| level_shift_idle_off | level shifter supply current, settled | vddd at 0 | 2.314e-05 | 0.002475 | 0.02289 | nA | schematic |
| code_load | code bits wrong after reset and loads | rocvga, codes 7, 8 and trimmed | 0 | 0 | 0 |  | extracted converter, schematic elsewhere |
| powerup_code | code bits off code 8 before the first load | rocvga, vddd after vdd | 0 | 0 | 0 |  | extracted converter, schematic elsewhere |
| logic_bench | trim logic bench failures | self-checking bench | 0 | 0 | 0 |  | RTL in Icarus |
| logic_reset | outputs unknown after reset | reset test | 0 | 0 | 0 |  | RTL in Icarus |
| logic_gate_bench | trim logic bench failures | routed netlist | 0 | 0 | 0 |  | routed netlist in Icarus |
| logic_gate_reset | outputs unknown after reset | routed netlist | 0 | 0 | 0 |  | routed netlist in Icarus |
| flow_violations | routing and rule violations | placed and routed at 50 MHz | 0 | 0 | 0 |  | stock flow |
| flow_setup | worst setup slack | slow and fast corners, 5 percent derate | 14.44 | 14.44 | 14.44 | ns | stock flow |
| flow_hold | worst hold slack | slow and fast corners, 5 percent derate | 0.1242 | 0.1242 | 0.1242 | ns | stock flow |

<!-- end of results -->

The loop margins include the gain cell's local follower loops, broken at the shunt
devices' gates, as well as the output stage's loops, broken at the OTA outputs, the
converter's follower and clamp, and the offset loop. The converter's clamp cannot engage
at code 15 at slow_cold and slow_hot, where iexp stays below the clamp level, so it has
no loop there and is reported as open.

`signoff run signoff/converter.toml` ends SIGNOFF PASS on the drawn converter: no DRC
error, an LVS match, and a trimmed range of 19.53 to 19.90 dB on the extracted netlist
between ideal sources at all five corners. The converter's area is 17232 um2.

## Verification

`signoff` is the project's sign-off tool and must be installed to run the checks. Only
a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only on rows listed in `signoff/pending`, with their reasons.

| command | what it does |
|---|---|
| `make gain` | draws the converter, runs the trim search and the gain bench at tt without mismatch samples, and prints the trimmed gain law's figures |
| `make layout` | draws the converter into `build/layout/converter.gds` |
| `make rules` | measures LU.b and the wide-metal spacing on that GDS with `layout/rules.py`, and fails on any violation |
| `make test` | runs the unit tests, `make rules`, then `signoff run` on every configuration in `signoff/`; this is what CI runs |
| `make codes` | runs the gain bench at all 16 trim codes at every corner, outside CI, and writes its section of `doc/crossings.rst` |
| `make search_grid` | runs the trim search and a 1 mV sweep of the same deck at every code at the five corners, outside CI, and writes its section of `doc/crossings.rst` |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, and the loop bench at every process at both ends of supply and temperature, outside CI, and writes its sections of `doc/crossings.rst` |
| `make supply`, `make noise_devices` | run `benches/supply.sp` (supply ripple into the output) or `benches/noise_devices.sp` (each device's part of the output noise) at `CORNER` (tt), outside CI |
| `make logic` | runs the trim logic's self-checking testbench and reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on trim_reg at 50 MHz and prints its violations and its worst setup and hold slack at the slow and fast corners |
| `make netlist` | writes the trim logic's synthesised SPICE netlist on the kit's standard cells |
| `make yield` | trims 200 mismatch seeds at every corner on the converter alone and writes `doc/yield.rst` with the model's gain law of each part, outside CI |
| `make curves` | runs `benches/response.sp` and `benches/noise_spectrum.sp` at tt and draws the datasheet's curves into `doc/curves/` from a whole run's records (`CURVES_RUN`, `CURVES_NAME`) |
| `make input_cm` | runs the gain and thd_headroom benches with the input common mode at 1.2 and 1.4 V, in copies of the decks, at `INPUT_CM_CORNER` (slow_cold), outside CI |

`.ci/run` installs what the tests need, runs `make gain` on the clean checkout as a newcomer
would, then `make test`, prints `signoff/pending` and the run time, and fails on SIGNOFF
FAIL or ERROR.

`signoff/converter.toml` signs off the drawn converter alone: DRC, LVS, capacitance
extraction and the trim search on the extracted netlist between ideal sources.
`signoff/rocvga.toml` runs the whole core with the extracted converter. Because the
extraction is flat, the converter's inner nodes are probed by their extracted names
(`xconv.xevic_y`, `xconv.xevic_shunt`), and the converter and loop benches do not run
with `--schematic`.

Every bench of the core is a plain ngspice deck in `benches/`, run as a command bench
through the trim search (`python3 -m rocvga.trim DECK`). The search runs the converter at
all 16 codes in one ngspice run, at 27 C and 3.3 V with the corner's process and passives,
with vc swept from 1 V in 40 mV steps. Each curve is carried on a spline above the
converter's turn-on, its widest window within 0.5 dB of an exponential (free scale and
slope) is found with its ends placed between the steps, and the deck is run at the code
with the widest range. Every bench runs its own search, and no bench reads another's
records. The windows, the loop margins, the sine fit of the
function bench, the distortion and the saturation margins of the extracted converter's
devices (`python3 -m rocvga.saturation`, which finds each schematic device's extracted
fingers by their connections) are measured in `rocvga/`, which has its own tests in
`tests/`. The block testbenches that size a block (`gaincell.sp`, `offset_loop_block.sp`,
`converter_block_search.sp`) are plain decks in the same folder.

The converter and the bias block must stay the first two instances of vga_core, in that
order. The trim search instantiates the same two first, and ngspice draws a mismatch
sample's devices in instance order, so only then does a sample keep its draw between the
search and the bench.

The trim logic acts in the function and startup benches as the stock flow's synthesised
netlist (17 cells, 350 transistors) on the kit's standard-cell SPICE models, not through
d_cosim. Each of those benches runs the flow's synthesis into its own run folder first
(`python3 -m rocvga.logic netlist`, about 5 s). The logic's own benches are Icarus runs
(`benches/trim_reg_tb.sv`, `benches/trim_reg_reset_tb.sv`), and the flow runs a copy of
the stock OpenROAD flow with the settings in `flow/`, outside the source tree. The flow
bench also runs both testbenches in Icarus on the routed netlist, with the kit's
standard-cell Verilog stripped of its specify blocks and its delayed nets tied to their
inputs by a shim that the bench writes into its run folder.

The behavioural model (`rocvga/model.py`) is its own command bench. At each corner it
trims the part, fits the converter, the gain cell and the output stage from block runs
between ideal sources, sweeps the whole core on transistors, and prints the worst gain
difference over the transistors' 1 dB window and the model's input-referred noise.

The planted faults are `[[fault]]` entries of the two configurations, each a patch in
`tests/faults/` that `signoff run` applies to a copy:

| fault | what it does | caught by |
|---|---|---|
| `dac_unit_on_wrong_bit` | a DAC unit source wired to the wrong bit in the layout | LVS of `signoff/converter.toml` |
| `offset_injector_crossed` | the offset loop's injector drains crossed | offset row |
| `feedback_resistor_long` | both feedback resistors drawn at twice their length, so the model's Z_T and every gain rise by 6 dB and the feedback pole halves | bandwidth row |
| `trim_reg_level_load` | the load synchroniser's edge flop dropped, so a held load is taken on every clock | logic_bench row |
| `trim_reg_load_sync_no_reset` | the load synchroniser left out of the reset, which the RTL reset test passes | logic_gate_reset row, on the routed netlist |

The design review and its coverage are in `doc/design_review.rst`. Design failures met on
the way are in `doc/design_notes.rst`. The recorded runs outside CI are in
`doc/crossings.rst` and `doc/yield.rst`.
