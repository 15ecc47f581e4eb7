Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation
against the specification. A second reading of the plan added findings 10 to 12. Each
finding below was accepted and the plan or the circuit was changed, except where the
table says otherwise. The last column names the run or test that covers the finding.
Benches are those of ``signoff/rocvga.toml``. Own rows are the project's rows in that file,
beside the locked ones.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lowest gain follows the converter's floor current one for one, and the trim
       search ranks codes by converter span alone, so it could pick a code whose gain
       window sits above 0 dB or below 15 dB.
     - serious
     - The V-I stage's bias is 25 times the DAC current I0, taken from the same DAC
       output, so the gain is the ratio iexp / I0 and the code moves the curve in vc
       but not its level.
     - gain bench rows gain_low and gain_high at every corner. ``make codes`` records
       the gain at all 16 codes at every corner (Recorded runs). The lowest gain moves by
       1.4 to 2.0 dB over the codes. At slow_hot codes 13 to 15 keep the highest gain
       below 15 dB. The search never returned them over 200 seeds at each process (Yield),
       so the datasheet marks them as not for use at 3.0 V and 85 C, and they are not
       pending (Design notes, Top codes at low supply).
   * - 2
     - Weak-inversion compression in the gain cell lifts the bottom of the gain range by
       up to 2 dB when the diode loads run at an inversion coefficient of 0.5.
     - serious
     - The diode loads and the steering pair are sized for an inversion coefficient of at
       most 0.2 at the largest currents. The lowest gain is placed near -2.5 dB.
     - gain bench at every corner, and the gain-cell bench's current gain against the
       steering tail.
   * - 3
     - The gain equation left out the V-I stage's 2/gm, which put the gain 3.5 dB under
       the equation at tt.
     - serious
     - Each input device sits in a flipped voltage follower, so Gm is 1/R_deg.
     - own row gaincell_gm (Gm * R_deg within 0.9 to 1.1 at codes 0 and 15, every corner).
   * - 4
     - Nothing carried M1's current away from node Y, so VY rose at high vc, M2 turned on
       and iexp collapsed.
     - serious
     - A mirrored copy of Id1 is sunk at Y, and the replica that holds VY carries only the
       mismatch.
     - own row converter_vy (VY moves less than 10 mV over the vc sweep, every corner).
   * - 5
     - At the ends of vc the gain is flat below M1's turn-on, and at fast_cold with vc at the
       supply iexp reached 85 to 160 uA, driving the steering pair into strong inversion.
     - serious
     - iexp is clamped at a fixed multiple of I0 a little above the gain window. The gain
       is specified to never fall as vc rises.
     - own rows gain_never_falls and gain_clamp, from the gain bench's sweep of vc over
       0 to vdd at every corner.
   * - 6
     - The power budget was misadded and left out the reference branch of the return
       sources.
     - minor
     - The budget was recounted to 1.23 mA (4.1 mW).
     - power row at tt.
   * - 7
     - The noise estimate of 15 nV/rtHz was optimistic. The translinear devices' shot noise
       referred through R_deg gives about 23 nV/rtHz at maximum gain.
     - minor
     - The estimate was restated. R_deg is not shrunk to chase the stretch row.
     - noise stretch row at tt.
   * - 8
     - With vdd up and vddd below the NMOS threshold, every level shifter floats and the
       code is undefined until the reset code arrives.
     - minor
     - Each level shifter powers up at its bit of code 8. The first cut set the state by a
       7 fF cmim from each latch node alone, which failed on slow ramps (row 23).
     - own rows level_shift_powerup (every corner, and 10 mismatch samples at tt) and
       powerup_code (the startup bench of rocvga, vddd ramped 1 us after vdd is up, code 8 held
       from the ramp until the first load).
   * - 9
     - A free-running 50 MHz clock made the function bench take 10 to 17 minutes a corner.
     - minor
     - The logic is clocked only while a code is loaded, and vc takes at most 8 values.
     - the function bench steps vc through 8 values. The CI run prints its own time.
   * - 10
     - slow_cold and slow_hot are one ss part, yet a search at each corner's temperature
       gave each its own code, so the shipped part, whose code is static, could fail hot.
     - serious
     - The trim search runs once per part, at 27 C and 3.3 V, with the corner's process and
       passives. slow_cold and slow_hot therefore share one code.
     - the converter bench prints trim_code at each corner, and converter_range holds at
       the corner's temperature with that code. A test checks that the search deck fixes
       its temperature and supply.
   * - 11
     - The V-I stage's local feedback loops had no stability check, and an AC run or a
       coarse transient would not show ringing there.
     - serious
     - The loop bench also breaks both flipped-voltage-follower loops, differentially and
       in common mode, at minimum, middle and maximum gain, and their margins enter
       pm_diff and pm_cm.
     - loop bench rows pm_diff and pm_cm at every corner. The local loops turned out to
       set both worst margins (69.1 and 63.7 degrees at fast_cold).
   * - 12
     - A level shifter could stick at high vdd and low vddd, and the function bench would
       not notice because the gain law hardly depends on the code.
     - serious
     - The function bench of rocvga loads codes 7 and then 8 and checks the code at vdd
       levels after each, and the shifter bench flips each shifter at vdd 3.6 V and vddd
       1.08 V at every corner, ss at -40 C among them.
     - own rows code_load (function bench, every corner), level_shift_rise and
       level_shift_fall (at most 5 ns, every corner).

Review of the first landing
---------------------------

The whole core was read as built and rerun at six corners beyond the four locked ones and
over 30 mismatch seeds with a DC offset bench. Findings 13 to 18 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - 30 seeds at tt, each trimmed on its own, gave up to 136 mV of differential output
       offset (21 seeds above 20 mV), moving by up to 125 mV over vc, against a 200 mVpp
       output. A quad offset reaches the input multiplied by I_B R_deg / (2 n Ut), about 7.
     - serious
     - The contributors were found first (Design notes, Offset). offset_loop
       cancels the DC current error at the summing nodes.
     - offset bench, own rows offset (every corner) and offset_mismatch (30 seeds at tt),
       worst over vc at most 20 mV.
   * - 14
     - The converter's follower at Y and its current clamp are feedback loops with no
       stability check. Once broken, they showed 47.4 and 33.9 degrees at tt.
     - serious
     - Both compensation capacitors are 1 pF. The loop bench breaks the follower at the
       shunt device's gate and the clamp at M1's gate, at codes 0 and 15, the clamp with
       vc at the supply.
     - own row pm_converter at every corner. A clamp that cannot engage at vc = vdd
       (code 15 at slow_cold and slow_hot) has no loop and is reported as open.
   * - 15
     - A transconductor alone cannot give the offset loop enough gain. At 20 uA its gm R_f
       is 3 to 6, and the worst seed keeps 27 to 34 mV.
     - serious
     - An integrator drives a small degenerated injector, and its output is clamped
       against wind-up.
     - offset rows; own row pm_offset in the loop bench; startup row.
   * - 16
     - The ac bench referred the -3 dB point to the gain at 100 kHz, which would sit on the
       offset loop's high-pass skirt and report the 4 to 6 dB point.
     - serious
     - The ac bench refers to the gain at 1 MHz and prints the high-pass corner
       (ac.hp_khz).
     - bandwidth row at slow_cold and slow_hot.
   * - 17
     - An injector with gm = 10 / R_f would add 7 to 10 nV/rtHz at the input.
     - minor
     - The injector is small (about 10 uS), which adds about 1.3 nV/rtHz.
     - noise stretch row at tt.
   * - 18
     - Lowering R_deg for noise leaves the V-I stage without headroom at the lowest code:
       at I_B = 40 uA and R_deg = 2.5 kohm a 200 mVpp input drives a shunt device to zero
       current, which the THD row (small input at mid gain) cannot see.
     - minor
     - R_deg stays at or above about 3.3 kohm unless the lowest I_B is raised.
     - own row thd_headroom: 200 mVpp input, minimum gain, code 3, the lowest code that the
       search returned over the recorded corners and seeds.

Offset loop review
------------------

Before offset_loop was built into vga_core, a reviewer who had only the specification,
the plan and the netlists ran the block in the whole core (extracted converter, code 8,
maximum gain) at tt, slow_cold, slow_hot and fast_cold. The reviewer found the loop's
polarity, its stability (90 degrees, unity gain at 31 to 51 kHz), its start-up from a
supply ramp, its common-mode return and its headroom at 3.0 V in order. Findings 19 to
22 came from that review. Mismatch, the loop at lower gain, the crossings and a vc step
were outside the review and are covered by the runs named below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The injector saturated at 5.0 to 5.2 uA a side at all four corners. With R_f at
       13.4 kohm the plan's worst seed (136 mV) needs 5.5 uA, and the residual offset
       crossed 20 mV at 5.7 to 6.2 uA, only 3 to 12 percent above that seed.
     - serious
     - The injector tail is 20 uA and the returns 10 uA each, with the degeneration
       kept, so the loop's gm is unchanged. The range is 8.9 to 10.1 uA a side.
     - own row offset_injector_range, at least 7 uA a side at every corner, on the
       offset_loop_block bench. Own rows offset (every corner) and offset_mismatch
       (30 seeds at tt, worst 4.1 mV).
   * - 20
     - Supply ripple reached the differential output at -19.7 dB at 10 MHz at tt,
       because the integrator's output follows the supply while the injector's other
       gate sits on the filtered vcm. With the injector's gate tied to vcm the same core
       gave -70.3 dB.
     - moderate
     - A 500 kohm and 0.5 pF low-pass with its capacitor on vcm drives the injector's
       gate, so that the injector's input holds still above 640 kHz.
     - ``benches/supply.sp`` at tt and slow_cold, outside CI: -48.3 and -51.8 dB at
       10 MHz, against -19.8 dB before the change. There is no supply rejection row.
   * - 21
     - The clamp holds the integrator's output about 0.8 to 1.0 V from vcm, but the
       injector is fully steered about 0.5 V from vcm, so the output can wind up beyond
       the range that it uses. After a saturating error of 8 uA stepped to zero, the
       output took 12.2 us to come back within 20 mV (6.8 us from 4 uA, inside the
       range).
     - minor
     - Not changed. The larger tail moves 90 percent steering out to 0.6 to 0.8 V from
       vcm, against a clamp at 0.8 to 1.0 V (block bench at tt, slow_cold and slow_hot).
       The recovery after saturation was not simulated again.
     - startup row at every corner. No row holds the recovery time.
   * - 22
     - The loop adds 2.35 nV/rtHz at the input at tt, against the plan's 1.3 nV/rtHz.
     - note
     - None needed. With the low-pass of finding 20 the loop adds 1.8 nV/rtHz, with its
       current doubled.
     - ``benches/noise_devices.sp`` at tt, outside CI (Design notes, Noise).

Review of the built specification
---------------------------------

Once every row of the specification was met, the whole tree was read again, a clean
clone's CI was rerun with an empty HOME, the logic and its flow were run beyond their
benches, and the analog core was checked for saturation margins at the corners. Rows 23 to
30 came from that review. The fixes were checked in the CI run named in the README's
results.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The level shifters' power-up state rested on C dV/dt alone. A 10 ms vdd ramp couples
       about 2 pA through each 7 fF cmim, below the latch's leakage and mismatch at ff and
       85 C, and 12 fixed seeds there with a 10 ms ramp put one seed's bit 2 at the wrong
       level. The bench ramped vdd only over 10 us and 1 us.
     - serious
     - Each latch node has a leaker, an hv PMOS held off by its gate at vdd, to the start
       pin of the level that the node takes, so leakage sets the state on slow ramps. The
       cmim stay for fast ramps. Both start levels use the same cell (Design notes, Power-up
       state lost on slow vdd ramps).
     - power-up bench with ramps of 1 us, 10 us, 1 ms and 10 ms at both start levels:
       own rows level_shift_powerup (every corner), level_shift_powerup_mismatch (10 seeds
       at tt) and level_shift_powerup_hot (30 seeds at ff, 3.6 V, 85 C), all without an
       error. The former cell missed level_shift_powerup_hot with 2 of 480 shifters wrong.
   * - 24
     - The flow's density filter dropped every rule whose description named density or
       coverage, the maximum-density rules among them, so an over-dense block would pass.
       The pending row named another deck than the one that the flow runs.
     - moderate
     - The minimum-density and minimum-coverage rules are listed by name in
       ``rocvga/logic.py``. The deck joins the minimum and maximum rule of a layer in one
       category, so a marker of such a category stays open only where the block's
       measured density lies below the rule's range. Every other marker counts.
     - unit tests with a maximum-density marker, which counts, and a minimum-density
       marker, which does not. Locked row flow_violations, 0. The pending row flow_density
       names the flow's deck and the rules that stay open.
   * - 25
     - The reset test ran on the RTL only and was X-optimistic. A mutant that removes the
       reset of the load synchroniser passed it.
     - moderate
     - The flow bench runs the self-checking bench and the reset test in Icarus on the
       routed netlist, with the kit's cell Verilog stripped of its specify blocks and its
       delayed nets tied to their inputs. The reset test also releases reset with load
       held high after an unknown load, without which the gate-level run let the mutant
       through as well.
     - own rows logic_gate_bench and logic_gate_reset, 0 each. The fault
       trim_reg_load_sync_no_reset is caught by logic_gate_reset (42 unknown outputs in a
       patched copy, where the RTL reset test gave 0).
   * - 26
     - The function bench placed its eight vc steps between the small-signal -0.5 and
       +15.5 dB points, so its span was about 16 dB by construction.
     - minor
     - The bench also steps vc to 1.5, 2.25 and 3 V, below, inside and above the gain
       window at every corner.
     - own rows function_low (at most 0 dB) and function_high (at least 15 dB) from the
       transient at tt.
   * - 27
     - The converter's shunt device (w 1 um, l 8 um) left saturation when hot, by up to
       0.46 V at tt, 3.6 V, 85 C and code 15, and M1 and the steering tail had thin
       margins.
     - minor
     - xnshunt is 1.6/4 um, which keeps it and xnfollow saturated at both ends of vc, and
       the drain mirror is wider so that M1 stays saturated with its gate at vdd. A
       50 kohm lead resistor under the follower's capacitor restores its margin.
     - own row converter_saturation (least vds - vdsat of the converter's current sources
       and the steering tail at codes 0 and 15 and vc at 0 and vdd, at least 0 V, every
       corner), and the loop bench at every corner and crossing (Recorded runs).
   * - 28
     - The yield record computed each part's gain law with one nominal gain cell at
       code 5.
     - minor
     - Each part's own gain cell is run between ideal sources at the I0 of the code that it
       is evaluated at.
     - ``make yield`` (Yield).
   * - 29
     - At 3.6 V, code 15 and maximum gain the core draws 7.4 mW (ff, -40 C) and 7.3 mW
       (tt, 85 C), above the 6 mW that the specification sets at typical only.
     - minor
     - The power at code 15 and 3.6 V is printed for every process at both ends of
       temperature, and the datasheet states it beside the 6 mW row.
     - own row power_top (at most 8 mW).
   * - 30
     - The converter's clamp loop kept 26.3 degrees at ss, 3.6 V, 85 C, code 15 and vc at
       the supply. No corner and no recorded crossing held that case.
     - serious
     - The clamp's Miller capacitor hangs on a source follower of M1's gate, so it no longer
       feeds the comparator's output forward past the barely conducting pull-down, which
       set a right-half-plane zero at the onset of the clamp. The locked limits gained the
       corner slow_hot_high (ss, 3.6 V, 85 C, worst-case passives).
     - own row pm_converter at the five corners. ``make crossings`` runs the loop bench at
       every process at both ends of supply and temperature (Recorded runs).

Review of the repairs
---------------------

The landing that repaired rows 23 to 30 was read and rerun, with the trim search on a 1 mV
grid, the power at fixed codes and CI held to two cores. Rows 31 to 33 came from that
review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The trim search swept vc in 10 mV steps, about 0.18 dB of the law, and the windows'
       ends snapped to grid points. The range is broad at the top of the code range, so
       the grid picked the code: 8 at tt and 7 at the slow corners, where a 1 mV grid's
       best is 5, and 3 to 10 over 30 seeds at tt. Because I_B is 25 I0, the code sets the
       power, 4.51 mW at code 5 against 5.15 mW at code 8 at tt (CI runs of commits
       e5ddf3d and 075e0f6).
     - serious
     - The search sweeps vc from 1 V in 40 mV steps, places the turn-on from the samples
       above the floor, carries the curve on a spline and places each window's ends
       between the steps by bisection (Design notes, Trim search picked its code by the vc
       grid). It takes less than half the former search's time.
     - unit tests of ``window.resolved``: a curve with a known window on grids offset by a
       quarter, a half and three quarters of a step, two ranges 0.02 dB apart ranked in
       either order on each grid, and short, floorless or garbled records refused.
       ``make search_grid`` (Recorded runs, Trim search on a fine grid): the pick is the
       1 mV grid's best code at all five corners. Own row power_mismatch (10 seeds at tt,
       each at its own code, at most 6 mW).
   * - 32
     - Figures that moved with the code stayed as they were: the noise and power in
       signoff/pending and the design notes, the README's table and the converter's area
       came from earlier runs, and the yield record predated the converter's repairs and
       its own-I0 gain cells.
     - minor
     - Every quoted figure is taken from the final CI run and names it. ``make yield``,
       ``make codes``, ``make crossings`` and ``make search_grid`` were run again on the
       final circuits.
     - the README's results table and doc/characteristics.rst, both generated from that
       run's values; doc/yield.rst and doc/crossings.rst as regenerated.
   * - 33
     - CI used 183 CPU-minutes on 8 cores and 233 when held to two, past the 120 minutes
       that CI allows on a two-core machine.
     - serious
     - The search at less than half its time, itl2 at 12 in the decks that solve many
       operating points, the gain bench's points placed where its window's ends and the
       clamp corner lie, the function bench's transient step no longer held at its print
       step, and 5 ns steps in the power bench (Design notes, CI over 140 CPU-minutes).
       Every row, corner and sample count is unchanged.
     - the user time of ``time .ci/run``, named in the README with the wall time.
