# rocvga

rocvga is a dB-linear variable-gain amplifier for the receive AGC loop of an optical-link
chip. Its gain rises linearly in dB with a control voltage vc over more than 15 dB. It is
built on IHP SG13G2 with sg13_hv devices only, for a 3.0 to 3.6 V supply and -40 to 85 C.
The reference current (10 uA) and the clock come from the chip around it.

The control path is an exponential V-I converter on a composite NMOS pair (after
"dB-Linear V-I Converter Using Composite NMOS Transistor", Duong, Nguyen, Duong and Lee,
Sections III and IV). Its output follows the modified expansion k + ax + (ax)^2/2, whose
constant term comes from a 4-bit current DAC. Every part is trimmed once, at 27 C and
3.3 V, to the code that gives the widest range within 0.5 dB of an exponential. The
signal path is a translinear gain cell whose gain is the ratio of the converter's output
iexp to the DAC current I0, followed by a fully differential folded-cascode OTA with
resistive feedback.

```
 vc ---------------------------> converter (evic + trim_dac) --iexp, I0--+
 code_hv[3:0] (vdd levels) -------------^                                |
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
| evic | composite NMOS pair, mirror of Id1 to the output, sink at Y, follower holding Y, clamp of iexp near 11.5 I0 | 4 to 88 uA |
| trim_dac | I0 = 1.6 to 6.4 uA from cascoded PMOS unit sources (5 base units, bits 1, 2, 4, 8), copies to the converter and to the gain cell | 27 uA |
| converter | evic and trim_dac, drawn as one cell (`layout/`) | |
| gain_cell | folded flipped-voltage-follower V-I stage (R_deg = 3.34 kohm, I_B = 25 I0, degenerated bias sinks), NMOS diode loads, steering pair with I_T = 5 iexp, cascoded outputs, PMOS return sources | 0.38 to 1.1 mA |
| ota | fully differential folded cascode, NMOS input pair | 405 uA |
| cmfb | resistive output common-mode sense and PMOS error pair driving the OTA's sinks | 80 uA |
| feedback | 13.4 kohm rppd in parallel with 210 fF cmim, each output to the opposite summing node | |
| offset_loop | integrator (560 kohm, 2 pF) of outp - outn against vcm, clamped, a 640 kHz low-pass, and a degenerated injector (20 uA tail, about 27 uS) into sump and sumn with its common-mode current returned | 40 uA |
| vga_core | all of the above, wiring only | |

The converter is drawn with the kit's PCells by `layout/converter.py` (`make layout`), and
every bench simulates its extraction. The other blocks are simulated from their schematic
netlists. The layout and its own rule checks are described in `layout/README.md`.

![converter layout](layout/converter.png)

The picture is generated from the GDS by `layout/render.py`.

## Ports of vga_core

| pin | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| iref | input | about 0.82 V | 10 uA reference current |
| vc | input | 0 to vdd | gain control; the gain never falls as vc rises and is flat below about 1.5 V and above the clamp |
| code3 .. code0 | input | 0 or vdd | trim code at vdd levels, static |
| inp, inn | input | common mode 1.2 to 1.4 V | differential input |
| outp, outn | output | common mode vdd/2 | differential output into 0.3 pF per side |

## Results

Every figure below comes from the whole `signoff run signoff/rocvga.toml` that `.ci/run`
made in a clean clone of commit 0bd7e6f (1061 s on 8 cores). An earlier whole run of the
same circuits with five jobs gave the same figures. The figures are taken after trim, at
the corners of the locked limits: tt (3.3 V, 27 C), slow_cold and slow_hot (ss, 3.0 V, -40
and 85 C, worst-case passives) and fast_cold (ff, 3.6 V, -40 C, best-case passives). Every bench simulates the converter
from its extracted layout (`build/layout/converter.gds`, capacitance extraction) and every
other block from its schematic netlist. The worst value over the row's corners or samples
is given.

| row | bench | limit | worst | at |
|---|---|---|---|---|
| converter range within 0.5 dB | converter | at least 15 dB | 18.90 dB | slow_hot |
| converter range, 30 mismatch samples | converter | at least 13 dB | 19.51 dB | tt |
| gain span within 1 dB of a line | gain | at least 15 dB | 20.24 dB | slow_cold |
| lowest gain in that span | gain | at most 0 dB | -2.21 dB | slow_cold |
| highest gain in that span | gain | at least 15 dB | 17.93 dB | fast_cold |
| -3 dB bandwidth at maximum gain | ac | at least 25 MHz | 39.6 MHz | slow_hot |
| differential loop phase margin | loop | at least 55 deg | 72.5 deg | fast_cold |
| common-mode loop phase margin | loop | at least 55 deg | 60.8 deg | fast_cold |
| THD at 200 mVpp, middle gain | thd | at most -40 dB | -64.5 dB | tt |
| supply power, worst gain | power | at most 6 mW | 4.47 mW | tt |
| input-referred noise at 10 MHz (stretch) | noise | at most 20 nV/rtHz | 29.0 nV/rtHz, missed | tt |
| whole core in transient, law error | function | at most 1 dB | 0.53 dB | tt |
| whole core in transient, span | function | at least 15 dB | 16.01 dB | slow_hot |
| start-up from a supply ramp | startup | at most 20 us | 3.33 us | slow_hot |
| VY movement over vc (own row) | converter | at most 10 mV | 2.36 mV | slow_hot |
| largest fall of gain with rising vc (own row) | gain | at most 0.1 dB | 0.003 dB | fast_cold |
| largest iexp / I0 (own row) | gain | at most 13 | 11.76 | slow_cold |
| Gm x R_deg, codes 0 and 15 (own row) | gaincell | 0.9 to 1.1 | 0.988 | slow_hot |
| THD at 200 mVpp input, minimum gain, code 3 (own row) | thd_headroom | at most -40 dB | -48.5 dB | tt |
| output offset over vc (own row) | offset | at most 20 mV | 1.43 mV | fast_cold |
| output offset over vc, 30 mismatch samples (own row) | offset | at most 20 mV | 4.07 mV | tt |
| converter follower and clamp margin (own row) | loop | at least 55 deg | 59.7 deg | fast_cold |
| offset loop margin (own row) | loop | at least 55 deg | 85.0 deg | fast_cold |
| gain span, 10 mismatch samples (own row) | gain | at least 15 dB | 20.64 dB | tt |
| lowest gain, 10 mismatch samples (own row) | gain | at most 0 dB | -2.33 dB | tt |
| highest gain, 10 mismatch samples (own row) | gain | at least 15 dB | 17.77 dB | tt |
| differential margin, 10 mismatch samples (own row) | loop | at least 55 deg | 72.6 deg | tt |
| common-mode margin, 10 mismatch samples (own row) | loop | at least 55 deg | 61.6 deg | tt |
| offset loop's injector range a side (own row) | offset_loop_block | at least 7 uA | 8.91 uA | slow_cold |

The loop margins include the gain cell's local follower loops, broken at the shunt
devices' gates, as well as the output stage's loops, broken at the OTA outputs, the
converter's follower and clamp, and the offset loop. The local follower loops set the
worst common-mode margin (60.8 degrees against 77.7 for the output stage's own loop at
fast_cold), and differentially the two lie within 0.1 degrees of each other. The converter's clamp cannot engage at code 15 at
slow_cold and slow_hot, where iexp stays below the clamp level, so it has no loop there
and is reported as open. The offset loop puts a high-pass corner of 33 to 36 kHz into the
signal path at the slow corners (ac bench).

`signoff run signoff/converter.toml` ends SIGNOFF PASS on the drawn converter: no DRC
error, an LVS match, and a trimmed range of 19.5 to 19.9 dB on the extracted netlist
between ideal sources at all four corners. The converter's area is 16162 um2.

Not built yet, and listed in `signoff/pending`: the behavioural model, the trim logic and
its flow, the level shifters, the rocvga top level, the remaining planted faults and the
datasheet. Also listed there: in the recorded run over the trim codes, codes 13 to 15 give
a highest gain of 14.0 to 14.8 dB at slow_hot, below 15 dB. The trim search has returned
only codes 3 to 8. The recorded runs outside CI are in `doc/crossings.rst`.

## Verification

`signoff` is the project's sign-off tool and must be installed to run the checks. Only
a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only on rows listed in `signoff/pending`, with their reasons.

| command | what it does |
|---|---|
| `make gain` | runs the trim search and the gain bench at tt, and prints the trimmed gain law's figures |
| `make layout` | draws the converter into `build/layout/converter.gds` |
| `make rules` | measures LU.b and the wide-metal spacing on that GDS with `layout/rules.py`, and fails on any violation |
| `make test` | runs the unit tests, `make rules`, then `signoff run` on every configuration in `signoff/`; this is what CI runs |
| `make codes` | runs the gain bench at all 16 trim codes at every corner, outside CI, and writes its section of `doc/crossings.rst` |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes its section of `doc/crossings.rst` |
| `make supply`, `make noise_devices` | run `benches/supply.sp` (supply ripple into the output) or `benches/noise_devices.sp` (each device's part of the output noise) at `CORNER` (tt), outside CI |

`.ci/run` installs what the tests need, runs `make test`, prints `signoff/pending` and the
run time, and fails on SIGNOFF FAIL or ERROR.

`signoff/converter.toml` signs off the drawn converter alone: DRC, LVS, capacitance
extraction and the trim search on the extracted netlist between ideal sources.
`signoff/rocvga.toml` runs the whole core with the extracted converter. Because the
extraction is flat, the converter's inner nodes are probed by their extracted names
(`xconv.xevic_y`, `xconv.xevic_shunt`), and the converter and loop benches do not run
with `--schematic`.

Every bench of the core is a plain ngspice deck in `benches/`, run as a command bench
through the trim search (`python3 -m rocvga.trim DECK`). The search runs the converter at
all 16 codes in one ngspice run, at 27 C and 3.3 V with the corner's process and passives,
fits each curve to an exponential with free scale and slope, and runs the deck at the code
with the widest range within 0.5 dB. Its record is kept in `build/trim_cache`, under a
digest of the search deck, the corner's header (process, temperature, seed) and the cells,
so that the benches of one corner and sample share one search. The folder must be removed
after a change of the kit or of ngspice. The windows, the loop margins, the sine fit of the
function bench and the distortion are measured in `rocvga/`, which has its own tests in
`tests/`. The block testbenches that size a block (`gaincell.sp`, `offset_loop_block.sp`,
`converter_block_search.sp`) are plain decks in the same folder.

The converter and the bias block must stay the first two instances of vga_core, in that
order. The trim search instantiates the same two first, and ngspice draws a mismatch
sample's devices in instance order, so only then does a sample keep its draw between the
search and the bench.

The planted faults are `[[fault]]` entries of the two configurations, each a patch in
`tests/faults/` that `signoff run` applies to a copy: a DAC unit source wired to the wrong
bit, which LVS must refuse, and the offset loop's injector drains crossed, which the
offset row must catch.

The design review and its coverage are in `doc/design_review.rst`. Design failures met on
the way are in `doc/design_notes.rst`. The recorded runs outside CI are in
`doc/crossings.rst`.
