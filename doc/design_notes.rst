Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and its fix.
Block figures were taken from block testbenches with ideal sources around the block, at
tt, slow_cold, slow_hot and fast_cold. Those testbenches are not part of the project. The
figures of the whole core are those of ``signoff run signoff/rocvga.toml``.

Converter
---------

Trim search picked an arbitrary code
   The spans within 0.5 dB were flat to 0.1 dB across all 16 codes, so the 10 mV
   quantisation of the sweep decided the code. A converter built on current ratios looks
   the same at every I0 while its window fits the vc room, which it does at 27 C and 3.3 V.
   A fixed offset of 0.375 uA now feeds M1's drain ahead of the mirror, which puts k of the
   expansion slightly below 1, and the DAC spans 4:1 (1.6 to 6.4 uA). The span now falls
   by 0.2 to 0.6 dB at both ends of the code range and peaks near the middle codes.

Soft clamp
   A differential pair that compared M1's gate with a replica began to bend iexp near
   8 I0 and let it reach 12.8 I0 at fast_cold, and with its tail taken from I0 it did not
   clamp at small I0. It was replaced by a current comparator, an Id1/8 copy against
   1.375 I0 from the DAC, that pulls M1's gate down through a 250 kohm gate resistor.

Clamp loop rang
   A vc step into the clamp rang for 4 to 5 cycles at about 3 MHz. A 0.22 pF Miller
   capacitor with a 200 kohm nulling resistor damps it.

Follower at Y starved
   Once the replica current was taken off Y, the follower's shunt fell to 0.6 uA, the
   follower device went into triode and VY moved 8 mV. The follower current was raised to
   I0/2 and the shunt device lengthened to 8 um.

Mismatch reversed the current at Y
   With a 1:1 copy of Id1 sunk at Y, two mismatch seeds had the copy above Id1. The shunt
   cut off, VY jumped 40 to 70 mV and the span read a false 21.6 dB. The weak-inversion
   drain mirror (W/L 60/1) had about 6 percent sigma. The copy is now 10 percent short and
   the mirror is W/L 30/2 over NMOS of L 4, with about 1.8 percent sigma.

Id2 and VY too high
   Id2 started at 0.25 I0 with VY at 0.77 V. The level replica is now five times M2, which
   gives Id2 = 0.1 I0, VY near 0.67 V at tt and about 0.1 V more vc room.

Converter loops at 47 and 34 degrees
   Once the loop bench broke the converter's two local loops, the follower that holds Y
   showed 47.4 degrees (tt, code 0, vc at the supply, crossover 2.2 MHz) and the current
   clamp 33.9 degrees (tt, code 15, crossover near 3 MHz), with 0.5 pF on the follower's
   shunt node and a 0.22 pF Miller capacitor in the clamp. Both capacitors are now 1 pF,
   which gives 62.4 and 65.7 degrees at tt on the extracted converter. A 1.5 pF shunt
   capacitor with a 0.66 pF Miller capacitor left the clamp at 57.8 degrees.

Clamp loop broken in the wrong place
   The clamp was first broken at its pull-down's gate. The Miller capacitor still closed a
   second path from the comparator to M1's gate, so the broken loop was itself unstable
   and its phase rose to +250 degrees, which read as a margin of 413 degrees. The loop is
   now broken at M1's gate, where both paths meet.

Idle clamp
   At slow_cold and slow_hot with code 15, vc at 3.0 V cannot lift Id1 to the clamp level,
   so the clamp stays open and its loop gain peaks at -18.6 and -22.6 dB. The loop bench
   reports such a record as open, with its peak gain, and leaves it out of the margin.
   With the clamp's buffer (below) the peaks are -27.2 and -28.5 dB.

Clamp loop at 26 degrees at slow_hot_high
   At ss, 3.6 V and 85 C the loop bench gave the clamp 26.3 degrees at 425 kHz (code 15,
   vc at the supply). There vc at the supply only just lifts Id1 to the clamp level, and
   xnclamp carries about 0.1 uA. The Miller capacitor, tied to M1's gate through the
   200 kohm nulling resistor, passed sense forward to the gate, and while 1/gm of xnclamp
   exceeded the nulling resistor this set a right-half-plane zero. Sweeps of vc in steps
   of 0.5 percent of vdd on the schematic found a worst margin of 24 degrees or less at
   the onset of the clamp at tt, fast_cold and slow_cold_high at both codes, and down to
   -67 degrees. At slow_hot_high the margin was -42 to 4 degrees for vc from 3.578 to
   3.593 V, and 7 to 14 mV lower the loop gain was below one at DC but rose above one near
   0.4 MHz, which the margin measurement refuses. This is why a mismatch sample at
   slow_hot_high stopped with no crossover: its clamp engaged just at vc = vdd. Resizing
   the shunt device alone gave 42 degrees on the schematic.

   The capacitor is now driven from a source follower of the gate (xnbuf, with an I0/2
   sink from the DAC), so sense no longer reaches the gate through it, and the nulling
   resistor is gone. The loop bench breaks the clamp at the gates of M1 and the follower,
   which both hang on the gate node. Over the same sweeps in 1 percent steps the clamp
   keeps 74.9 degrees or more at the five corners and four crossings on the schematic. On
   the extracted converter it keeps 66.4 degrees or more at the five corners (fast_cold,
   code 0, where the buffer's own loop crosses at 23 MHz) and 91.4 degrees at
   slow_hot_high with code 15. All 10 mismatch samples at slow_hot_high give a margin or
   an open clamp, with pm_converter from 69.9 to 71.9 degrees.

Shunt device in triode
   xnshunt (1/8 um) carries 0.1 Id1 + I0/2, up to 11 uA at the clamp with code 15, with VY
   as its drain voltage, and fell 0.42 V into triode at slow_hot_high (schematic). Its
   gate must also sit above VY by xnfollow's saturation voltage at I0/2, where it carries
   least. A 4/4 um device left xnfollow 0.055 V into triode with vc at 0 (ff, 3.0 V,
   85 C), and the two margins trade against each other. At 1.6/4 um both keep 0.04 V or more
   at the five corners and six crossings on the schematic, and the saturation record (own
   row converter_saturation) gives 0.052 V or more for xnfollow at the five corners.

Follower margin fell with the wider shunt
   The larger transconductance of the resized shunt, with the faster clamp, moved the
   follower's crossover to 2 MHz, near the pole at Y, and left 45.5 degrees at tt (code 0,
   vc at the supply, schematic). A 50 kohm rppd in series with the 1 pF follower capacitor
   puts a zero below that pole. Over the sweeps of vc the follower keeps 66.6 degrees or
   more on the schematic, and 62.6 degrees or more at the five corners on the extracted
   converter (fast_cold, code 0, vc at the supply).

M1 out of saturation with its gate at vdd
   With vc at the supply and the clamp idle, M1's gate sits at vdd, and M1 stays saturated
   only while the drain diode's VSG is below M1's threshold. At fs, 3.0 V, 85 C and code 15
   the saturation record gave M1 -0.024 V, and at slow_cold 0.039 V. The drain mirror is
   now twice as wide (60/2 um for xpdiode and xpout, the copies scaled with it), which gives
   M1 0.14 V or more at the five corners and six crossings on the schematic and 0.16 V or
   more at the five corners in the saturation record. The steering tail of the gain cell
   keeps 0.063 V or more at code 0 with vc at the supply at the five corners.

Layout
------

DAC sources left open in LVS
   The unit sources' drains were not joined to their cascodes' sources. A Metal1 strap
   between the two strips joins them.

MIM areas in LVS
   The schematic's follower and Miller capacitors grew to 1 pF while the layout still drew
   the old sizes. Both are drawn at 25.5 um now.

Metal3 notches
   Stubs of 0.3 um between 0.4 um pads only 0.6 um apart left eight M3.b notches. The stubs
   are now as wide as the pads.

Centroid broken vertically
   The rows of one matched group had channels of different track counts, so unequal row
   pitch. Every row of a group is padded to the same count.

Long gate resistors
   A straight 480 um rppd cannot be drawn, and the PCell's l is per leg. The gate and
   nulling resistors are bent, with legs sized from the model's effective length
   (b + 1) l + b (2 weff / kappa + ps), so that LVS and simulation see the schematic's
   value.

Net names lost with a failed LVS
   The extraction names the converter's inner nets after the schematic (xevic_y) only
   while LVS matches. With a schematic ahead of the drawing the nets came out as
   net_24_75_58_73 and similar, and benches that probe xconv.xevic_y found nothing. The
   layout is redrawn together with every schematic change.

Clamp buffer on vdd
   xnbuf is the only NMOS with a terminal on vdd. Its drain goes to a trunk of its own,
   which meets the first PMOS rail, drawn out to that trunk.

Trim search slowed by the extraction
   The extracted converter has 222 devices (80 of them dummies) against about 70 in the
   schematic, and the search took 56 s at tt on a loaded machine. The search no longer
   instances the whole gain cell as the converter's load, only its two diodes on iexp and
   i0, which are its whole DC load. All 16 ranges came out equal to the third decimal and
   the search took 32 s.

Gain cell
---------

Plain flipped voltage follower did not fit the supply
   With the input common mode fixed at 1.3 V, the follower's gate node (vdd less the
   shunt's VSG) sat above what the input device's drain allows at 3.6 V. The input device's
   drain is now folded into an NMOS common-gate node near 0.75 V.

DC imbalance at the outputs
   The reference of the PMOS return sources sat at 1.6 V of drain against 0.5 V for the
   steering tail, and even at L = 2 um the NMOS gave 6.6 percent of imbalance, which flows
   into R_f. A 1:10 replica of the steering pair now sets the reference drain at the tail's
   voltage, and the imbalance is 0.2 percent.

Return replica out of saturation
   The return cascode stack fell to 0.67 V at slow_cold and the top code. The return
   cascodes were widened and their wells tied to their sources.

Positive common-mode loop
   The fold gates, biased from the level-referenced cascode bias, closed a loop through
   the copies and the level resistor with +24 dB of gain. The fold gates now have a
   diode-stack bias of their own.

Local loops at 40 degrees
   The uncompensated followers had 40 degrees of margin. 0.45 pF on each follower node, a
   fold current of 40 uA and decoupling on the shared bias nodes give 62 degrees or more.

Offset from short diode loads
   At L = 0.45 um the kit's length mismatch gave up to 9.3 uA of differential output
   offset over five seeds. The diode loads and the steering pair use L = 0.55 um, which
   holds the offset within 2.3 uA at the cost of about 30 percent of the diode-node pole.

Neutralisation dropped
   Cross-coupled neutralisation capacitors raised the diode pole by 13 percent but halved
   the steering pole at low tail current, so they were removed.

V-I bias error at the lowest code
   The fold mirrors put I_B 3.4 percent high at the lowest code. The fold node is now
   biased at the i0 diode's voltage and the fold sink trimmed to 31.5 um, which leaves
   0.5 percent.

Output stage
------------

Folding sources at the edge of saturation
   The cascodes' body effect ate part of the 0.4 V drop across the reference resistor, and
   the folding sources sat 0.06 V from triode. The reference resistor is now 60 kohm.

Output common mode 23 mV off at tt
   The OTA tail, at 0.72 V of drain, was mirrored from a reference at 0.31 V, and the hv
   NMOS at L = 1 um ran 6.6 percent high. The tail has its own diode reference at L = 2 um
   now, and the error is 7.5 mV or less over corners.

Reference cascodes out of saturation
   A single low-voltage cascode reference could not also serve the tail. The sink and tail
   references are separate.

Common-mode margin of 63 to 65 degrees
   A pole at the cmc node sat near the common-mode crossover. The sinks and the cmfb
   replica loads were narrowed and the cmfb pair halved, which gives 75 degrees or more on
   the stage alone.

Integration
-----------

vga_core could not find the converter
   The converter is wiring above evic and trim_dac and is not a listed cell, so the first
   gain run stopped on an unknown subcircuit. Every deck now includes the converter beside
   vga_core.

A simulator line read as a figure
   ngspice prints ``TNOM = 27.000000`` after gmin stepping, and the trim command passed it
   on as a figure. The command now passes on only the names that the deck itself echoes.

Gain and function benches out of memory
   The gain bench kept every node of each of its 126 ac runs and grew to 4.7 GB, and the
   function bench to 2.4 GB. Eight runs at once exceed the machine's 23 GB, and the
   kernel's log shows ngspice runs of 3.4 to 4.3 GB killed for memory. A CI run ended
   SIGNOFF FAIL on an item outside the pending list, and this is its likely cause, since
   the same tree ended SIGNOFF OPEN when run with five jobs. Both benches
   now save only the ports and drop each point's plot, which holds the gain bench near
   40 MB with the same figures. The gain bench also takes 0.1 V steps up to 1.2 V,
   because the gain is flat there at every corner.

CI over 30 minutes
   With the offset loop, its rows and its fault, the whole CI took 1845 s on 8 cores, and
   the spec check alone 1731 s for 13,300 core-seconds of runs. Every operating point of
   the core failed its first plain Newton attempt before gmin stepping, and the option
   noopiter skips that attempt, which saves about 10 percent on the gain and loop benches
   with the same figures. For a while the trim search's record was also kept under a
   digest of the search deck, the header and the cells, and later benches of the same
   corner and sample copied it.

Trim search shared between benches
   That record made benches share a result through a cache, which the sign-off rules
   forbid, because a stale or foreign record would pass unseen into every later bench. The
   cache was removed, and every bench runs its own search again (about 25 s of one core at
   each corner and sample).

Resistor bodies on the outputs
   The first feedback cell had no substrate pin and tied each rppd body to its output. The
   cell now has a vss pin, and the bodies sit on the substrate as drawn silicon would.

Top codes at low supply
   In the recorded run over the trim codes (Recorded runs, Gain over the trim codes),
   codes 13 to 15 give a highest gain of 14.0 to 14.8 dB at slow_hot, below the 15 dB of
   gain_high. A higher code raises I0 and moves the law to higher vc, and at 3.0 V the
   control range ends before the law reaches its top. In the yield record (Yield) the
   search chose codes 3 to 8 for all 200 slow parts and codes 4 to 10 for the 200 fast
   parts, and every trimmed part holds the gain rows at its corners. Codes 13 to 15 are
   therefore left out of use at 3.0 V and 85 C, as the datasheet states, and the case no
   longer stands in signoff/pending. The same mechanism costs parts trimmed to code 8 up to
   0.85 dB of gain span at slow_hot against code 5.

Offset
------

Output offset of 136 mV under mismatch
   The offset bench over 30 seeds at tt, each trimmed on its own, gave up to 135.8 mV of
   differential output offset (21 seeds above 20 mV), moving by up to 125 mV over vc, and
   up to 56.6 mV of output common-mode error. Runs with mismatch on one group of devices
   at a time, every other device held at its nominal value, found the sources below (at
   vc = vdd, outside CI, 30 seeds for each group and 10 for the split of the V-I stage).
   A quad of four times the area still left 22 mV on the worst of 10 seeds and would have
   quadrupled the diode-node capacitance, so sizing alone could not meet the row.
   offset_loop now cancels the DC current error at the summing nodes, and the worst of
   30 seeds at tt is 4.1 mV.

.. list-table::
   :header-rows: 1

   * - devices with mismatch
     - rms (mV)
     - worst (mV)
   * - all
     - 64.9
     - 135.8
   * - translinear quad (diode loads, steering pair)
     - 50.4
     - 148
   * - V-I stage
     - 51.7
     - 105
   * - V-I stage: shunts and copies
     - 41.5
     - 74
   * - V-I stage: bias sinks
     - 25.9
     - 48
   * - V-I stage: input devices
     - 10.4
     - 20
   * - V-I stage: fold
     - 6.0
     - 12
   * - return sources
     - 14.0
     - 32
   * - output stage OTA
     - 3.5
     - 9.3
   * - rest of the gain cell
     - 1.0
     - 2.3
   * - bias, cmfb, converter
     - below 0.1
     - below 0.1

Integrator driven into its clamp at power-up
   With the plus input's 2 pF to vss alone, a supply ramp left the plus node behind while
   the integrator's output followed vdd/2, and the output slewed into the clamp. The
   capacitor is split into 1 pF to each supply, so that the plus node follows vdd/2 too.

Injector range short of the worst seed
   The review of the offset loop found that the injector's range of 5.0 to 5.2 uA a side
   covers 136 mV only with the former 20 kohm R_f. With 13.4 kohm the same offset needs
   5.5 uA, and the 20 mV limit was crossed at 5.7 to 6.2 uA. The injector tail is now
   20 uA and the returns 10 uA each, with the degeneration kept at 23 kohm so that the
   loop's gm stays near 25 uS. The range is 8.9 to 10.1 uA a side at the four corners
   (own row offset_injector_range).

Output stage loop read through the offset loop
   Broken at the OTA outputs, the output stage's loop also opens the offset loop, and
   from 10 kHz the record started at -166 degrees, which the margin measurement refuses
   as not negative feedback. The output stage's and the V-I followers' records start at
   1 MHz, where the offset loop's gain is far below one. The offset loop has its own
   break at the injector's gate.

Supply ripple through the offset loop
   The integrator's output follows the supply at high frequency, while the injector's
   other gate sits on vcm. The loop turned supply ripple into a differential output of
   -19.8 dB at 10 MHz at tt (benches/supply.sp). A 500 kohm and 0.5 pF low-pass whose
   capacitor returns to vcm now sits between the integrator and the injector, which gives
   -48.3 dB at tt and -51.8 dB at slow_cold. The pole at 640 kHz costs the offset loop
   about 5 degrees (85.2 degrees at tt).

Offset taken for a figure without its unit
   At the fs_hot_low crossing the offset was 0.52 mV against a limit of 20 mV, and the
   sign-off tool refused it as a figure that seems to lack its unit's prefix. The offset
   bench now lists offset_mv as printed in mV (as_printed in ``signoff/rocvga.toml``).

Noise
-----

The first cut missed the stretch row at 46.6 nV/rtHz at tt, in the whole sign-off run of
the circuit before the attempt. The plan's estimate of 23 nV/rtHz counted only the translinear
devices. A deck that lists each device's part of the output noise at 10 MHz and maximum
gain (``benches/noise_devices.sp``, run at tt outside CI) showed that the V-I stage's bias
sinks were the largest part, because the folded follower passes every change of its bias
current on as signal. One recorded attempt at the stretch row followed:

* the V-I sinks are degenerated by 2.8 kohm (0.45 V at the top code) and the fold sinks
  by 10 kohm, with their references degenerated to match
* R_deg falls from 5 to 3.34 kohm and R_f from 20 to 13.4 kohm, so the gain law is kept,
  and C_f rises from 140 to 210 fF to keep the feedback zero

At the lowest code that the search has returned (code 3), I_B R_deg still holds a
200 mVpp input, which the own row thd_headroom checks (-48.5 dB at tt). Every locked row
holds at every corner in the whole run that the README's results come from, and the
input-referred noise fell to 29.0 nV/rtHz at tt with the offset loop in place. The stretch row is still
missed, and it gates nothing. The parts, input-referred, both sides together:

.. list-table::
   :header-rows: 1

   * - devices
     - first cut (nV/rtHz)
     - after the attempt (nV/rtHz)
   * - V-I bias sinks (xsink)
     - 21.2
     - 3.4, with 7.7 from their degeneration
   * - diode loads (xdiode)
     - 19.7
     - 13.1
   * - steering pair (xsteer)
     - 19.4
     - 12.8
   * - return sources (xret)
     - 13.9
     - 9.2
   * - fold sinks (xsinkf)
     - 13.1
     - 1.5, with 4.4 from their degeneration
   * - copies (xcopy)
     - 12.6
     - 8.4
   * - shunts (xshunt)
     - 12.6
     - 8.4
   * - follower loads (xload)
     - 11.7
     - 8.9
   * - R_deg
     - 9.1
     - 7.5
   * - input devices (xin)
     - 6.2
     - 6.2
   * - R_f
     - 3.2
     - 2.7
   * - offset loop
     - none
     - 1.8
   * - total
     - 46.6
     - 29.0

The rest is set by the translinear quad and the devices that carry its currents, whose
noise current scales with the bias that the gain law needs. Reaching 20 nV/rtHz would
take a larger I_B with a smaller R_deg, at more power and with a raised lowest I_B, and it
is not attempted.

Behavioural model
-----------------

Noise run returned nothing
   The model's gain-cell deck ran its .noise analysis after a save list, and ngspice
   reported that no data was saved for it. The noise run now comes before the save.

Block vectors lost between analyses
   Vectors made with let after an analysis land in that analysis's plot, so a later
   reference to the constant plot found nothing. The block decks now switch to the
   constant plot first.

Parameters unreadable in the control block
   A .param value is not visible inside .control, so the decks read it back from the
   source that it sets (for example the DAC current source's dc value).

Kit models missing in the yield run
   The yield script first passed relative run folders, and with them a relative
   initialisation folder, while ngspice ran inside the run folder. The compiled PSP models
   were not loaded and every device was unknown. rocvga/spice.py now resolves every run
   folder to an absolute path.

Factor of 2 in the transimpedance
   The output stage's block deck drives one differential current source between the
   summing nodes, which moves i(sump) - i(sumn) by twice its value. Z_T and the output
   stage's noise are both taken per unit of that difference, which is how the gain cell's
   block deck measures its output.

The ideal law
   Applied to the same converter curves, the ideal gain 0.8 iexp / I0 misses the
   transistors by 1.33 to 1.45 dB at the four corners. The model, which takes the gain
   cell's transconductance against I_T / I_B and the output stage's Z_T from their block
   runs, agrees within 0.05 to 0.075 dB.

Trim logic
----------

Power grid did not fit the block
   The floorplan stopped with PDN-0185, because the platform's TopMetal straps (75.6 um
   pitch) do not fit a core of about 40 um. The die is 130 x 130 um with a core of
   90 x 90 um.

No per-corner worst slack
   This OpenROAD refuses report_worst_slack with a corner (STA-0562). The flow's corner
   script uses report_checks with one scene at a time, and the parser takes the worst path
   group.

Hold buffers from the clock uncertainty
   A clock uncertainty on hold as well as setup made the flow insert 12 hold delay cells.
   The uncertainty is now on setup only, and HOLD_SLACK_MARGIN of 0.1 ns keeps a margin on
   hold.

Density rules on a small block
   The kit's KLayout deck flags 15 density and coverage rules over the whole block, and
   13 remain with the flow's fill. They are met by the chip's fill. The flow prints them as
   density_rules_open, outside violations, and they are listed in signoff/pending.

No gate-level Icarus run
   The kit's standard-cell Verilog does not compile in Icarus (ifnone with an
   edge-sensitive path), even without specify blocks, so the gate-level netlist is
   simulated only in ngspice.

Reset test without a reset edge
   In Icarus, an rst_n that starts at 0 from a declaration has no negative edge, so the
   code stayed unknown until the first clock. The reset test drives rst_n from X to 0 at
   2 ns, as a real power-up does.

Level shifters and top
----------------------

Low latch node floating at power-up
   In the first shifter the low node sat at 1.0 to 1.6 V with vddd at 0, so the output sat
   at 2.7 to 3.2 V and the output inverter drew current. With both pull-downs off nothing
   held the low node, which coupled up through the PMOS gate and junction. Cross-coupled
   NMOS keepers now hold it.

Falling delay of 8.5 ns at ss, -40 C
   At vdd 3.6 V and vddd 1.08 V the falling edge waited for the weak PMOS to charge the far
   node and its 30 fF power-up capacitor. The capacitor is now 7 fF, the pull-downs are
   6 um wide and the output inverter's threshold is lower, which gives 3.1 ns. Without the
   capacitor the state falls by chance, and it flips near 0.2 fF of imbalance. Latch PMOS
   of 0.7/1 um or 1/2 um stop the shifter flipping at ss, -40 C, so 0.5/2 um is kept.

Function bench placement on rocvga
   The small-signal pass that places the vc steps cannot run on rocvga, because a DC
   operating point cannot hold the register's state. It runs on vga_core at the trimmed
   code (``benches/function_place.sp``) in the same ngspice run, before the transient of
   rocvga.

Function bench twice as long
   The logic adds about 350 low-voltage devices, and the function bench took 10 min 40 s
   at tt. option maxstep has no effect in ngspice here, and the step was capped by the
   1 ns print step. tran 2n gives the same figures at tt in 6 min 55 s. The startup bench
   went from tran 2n to tran 10n, 4 min 30 s down to 1 min 46 s, with settle_us within
   0.1 ns.

Include path with a variable
   ``.include $SIGNOFF_DIR/trim_reg.spice`` failed with a missing file, because
   rocvga/spice.py read every .include path as written while ngspice expands variables
   in it. The decks first used .inc to hide the line from the trim command, and
   rocvga/spice.py now expands variables as ngspice does.
