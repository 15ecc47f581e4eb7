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
```

The gain is A = (R_f / R_deg)(I_T / I_B) = 4 x (5 iexp) / (25 I0) = 0.8 iexp / I0, less the
gain cell's compression. The trim code moves the gain curve along vc but not its level.

## Blocks

Each block is one hand-written ngspice subcircuit in `cells/`.

| block | function | current at tt |
|---|---|---|
| bias | 10 uA NMOS reference mirrored to each block (drawn through the blocks), vcm from a 2 x 100 kohm rppd divider | 17 uA |
| evic | composite NMOS pair, mirror of Id1 to the output, sink at Y, follower holding Y, clamp of iexp near 11.5 I0 | 4 to 88 uA |
| trim_dac | I0 = 1.6 to 6.4 uA from cascoded PMOS unit sources (5 base units, bits 1, 2, 4, 8), copies to the converter and to the gain cell | 27 uA |
| converter | evic and trim_dac, wiring only | |
| gain_cell | folded flipped-voltage-follower V-I stage (R_deg = 5 kohm, I_B = 25 I0), NMOS diode loads, steering pair with I_T = 5 iexp, cascoded outputs, PMOS return sources | 0.38 to 1.1 mA |
| ota | fully differential folded cascode, NMOS input pair | 405 uA |
| cmfb | resistive output common-mode sense and PMOS error pair driving the OTA's sinks | 80 uA |
| feedback | 20 kohm rppd in parallel with 140 fF cmim, each output to the opposite summing node | |
| vga_core | all of the above, wiring only | |

## Ports of vga_core

| pin | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| iref | input | about 0.82 V | 10 uA reference current |
| vc | input | 0 to vdd | gain control; the gain never falls as vc rises and is flat below about 1.5 V and above the clamp |
| code3 .. code0 | input | 0 or vdd | trim code at vdd levels, static |
| inp, inn | input | common mode 1.3 V | differential input |
| outp, outn | output | common mode vdd/2 | differential output into 0.3 pF per side |

## Results

Every figure below comes from the whole `signoff run signoff/rocvga.toml` that `.ci/run`
made in a clean clone of the commit that added this table (430 s on 8 cores), on the
schematic, after trim, at the corners of the locked limits: tt (3.3 V, 27 C),
slow_cold and slow_hot (ss, 3.0 V, -40 and 85 C, worst-case passives) and fast_cold (ff,
3.6 V, -40 C, best-case passives). No block is drawn yet, so no figure comes from an
extracted layout. The worst value over the row's corners is given.

| row | bench | limit | worst | at |
|---|---|---|---|---|
| converter range within 0.5 dB | converter | at least 15 dB (extracted) | 18.87 dB (schematic) | slow_hot |
| converter range, 30 mismatch samples | converter | at least 13 dB | 19.50 dB | tt |
| gain span within 1 dB of a line | gain | at least 15 dB | 20.01 dB | fast_cold |
| lowest gain in that span | gain | at most 0 dB | -2.34 dB | fast_cold |
| highest gain in that span | gain | at least 15 dB | 17.66 dB | fast_cold |
| -3 dB bandwidth at maximum gain | ac | at least 25 MHz | 41.8 MHz | slow_hot |
| differential loop phase margin | loop | at least 55 deg | 69.1 deg | fast_cold |
| common-mode loop phase margin | loop | at least 55 deg | 63.7 deg | fast_cold |
| THD at 200 mVpp, middle gain | thd | at most -40 dB | -79.6 dB | tt |
| supply power, worst gain | power | at most 6 mW | 4.53 mW | tt |
| input-referred noise at 10 MHz (stretch) | noise | at most 20 nV/rtHz | 47.9 nV/rtHz, missed | tt |
| whole core in transient, law error | function | at most 1 dB | 0.53 dB | tt |
| whole core in transient, span | function | at least 15 dB | 16.01 dB | slow_hot |
| start-up from a supply ramp | startup | at most 20 us | 2.16 us | slow_hot |
| VY movement over vc (own row) | converter | at most 10 mV | 2.25 mV | slow_hot |
| largest fall of gain with rising vc (own row) | gain | at most 0.1 dB | 0.004 dB | slow_cold |
| largest iexp / I0 (own row) | gain | at most 13 | 11.56 | slow_hot |
| Gm x R_deg, codes 0 and 15 (own row) | gaincell | 0.9 to 1.1 | 0.989 | slow_hot |

The loop margins include the gain cell's local follower loops, broken at the shunt
devices' gates, as well as the output stage's loops, broken at the OTA outputs. The local
loops set both worst margins. At fast_cold the output stage alone has 70.9 degrees
differential and 75.9 degrees common mode.

Not built yet, and listed in `signoff/pending`: the converter layout and its extraction,
the behavioural model, the trim logic, the level shifters, the rocvga top level, the
logic flow, the planted faults and the datasheet.

## Verification

`signoff` is the project's sign-off tool and must be installed to run the checks. Only
a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only on rows listed in `signoff/pending`, with their reasons.

| command | what it does |
|---|---|
| `make gain` | runs the trim search and the gain bench at tt, and prints the trimmed gain law's figures |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`; this is what CI runs |

`.ci/run` installs what the tests need, runs `make test`, prints `signoff/pending` and the
run time, and fails on SIGNOFF FAIL or ERROR.

Every bench is a plain ngspice deck in `benches/`, run as a command bench through the trim
search (`python3 -m rocvga.trim DECK`). The search runs the converter at all 16 codes in
one ngspice run, at 27 C and 3.3 V with the corner's process and passives, fits each curve
to an exponential with free scale and slope, and runs the deck at the code with the widest
range within 0.5 dB. The windows, the loop margins and the distortion are measured in
`rocvga/`, which has its own tests in `tests/`.

The converter and the bias block must stay the first two instances of vga_core, in that
order. The trim search instantiates the same two first, and ngspice draws a mismatch
sample's devices in instance order, so only then does a sample keep its draw between the
search and the bench.

The design review and its coverage are in `doc/design_review.rst`. Design failures met on
the way are in `doc/design_notes.rst`.
