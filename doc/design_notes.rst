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

CI over 140 CPU-minutes
   The whole CI took 183 CPU-minutes, and 233 when held to two cores, past the 120 minutes
   that CI allows there. Every ac analysis in ngspice sets the circuit up again and solves
   its operating point from scratch, and the core's took about 1,000 Newton iterations of
   gmin stepping (1.2 s). Plain Newton cannot find it, because the PSP devices have no
   voltage limiting: from the junction initialisation the current-fed diodes run away,
   and iref reached 350 V within 100 iterations. Nodesets on all 204 nodes of the core give
   the operating point in 11 iterations, but no smaller set is enough, and a running deck
   cannot set them. Dynamic gmin stepping widens its steps only after a step of at most
   itl2 / 4 iterations, so the gain, loop and function placement decks set itl2 to 12,
   which brings an operating point to 480 to 720 iterations at the corners against 860 to
   1,190, with the same figures (below 12 it grows again, up to 2,180 at 10).

   The gain bench's 20 mV grid put the window's end on a grid point at the clamp corner,
   where the gain moves by up to 0.12 dB in 10 mV, so high_db at slow_hot read 18.035 dB
   against 18.155 dB on a 5 mV sweep. The bench now measures vc at every 0.1 V and then in
   20 mV and 5 mV steps over the intervals either side of the turn-on and of the clamp
   corner, which it finds from its own samples. That is 62 points at tt instead of 114,
   and span_db, low_db and high_db agree with a 5 mV sweep within 0.0002 dB at tt,
   slow_hot and one mismatch seed. The function bench's transient step was held at its
   2 ns print step; with a 10 ns cap it takes 7,700 time points instead of 30,000, with
   its figures within 0.0005 dB. Its placement pass brackets each crossing of -0.5 and
   15.5 dB by halving on the 0.1 V grid, 10 ac points instead of 34, and places the same
   steps. The power bench's transients run in 5 ns steps, which give the same averages as
   1 ns to five digits.

Trim search shared between benches
   That record made benches share a result through a cache, which the sign-off rules
   forbid, because a stale or foreign record would pass unseen into every later bench. The
   cache was removed, and every bench runs its own search again (about 25 s of one core at
   each corner and sample).

Trim search picked its code by the vc grid
   The search swept vc in 10 mV steps, about 0.18 dB of the law, and each window's ends
   fell on grid points. The range is smooth in the code and broad at its top (on a 1 mV
   grid at tt, codes 4 to 8 lie within 0.05 dB of each other), so the snapping chose the
   code: 8 at tt and 7 at the slow corners, where the fine grid's best is 5. Because I_B
   is 25 I0, the code also sets the core's current at tt: 4.51 mW at code 5 in the CI run
   of commit e5ddf3d against 5.15 mW at code 8 in that of commit 075e0f6. The current is
   flat below the converter's turn-on, turns on within 2 to 3 mV, and is smooth above it,
   so the search now sweeps vc from 1 V in 40 mV steps,
   places the turn-on where the cubic through the first four samples above the floor meets
   the floor, carries the curve above it on a spline, and finds each window's ends by
   bisection on that curve to 10 uV (``window.resolved``). Against 1 mV sweeps of the same
   deck taken as they are, each code's range comes out within 0.006 dB at tt, ss and ff on
   grids offset by eighths of a step, and the search picks the fine grid's best code at all
   five corners (Recorded runs, Trim search on a fine grid). The minimax fit of each
   window is found by the exchange method on three reference points, because the former
   hull loop was too slow for the many windows that the bisection tries. In three runs of
   both searches one after the other at tt (``signoff sim`` of a scratch configuration with
   the search of commit 075e0f6 and the new one as two command benches, one job), the new
   search took 8.3, 8.6 and 8.8 s against 18.8, 19.2 and 20.1 s.

Rounded turn-on refused by the resolved window
   The converter bench takes its range with the same window on its 10 mV sweep. In the
   first run of the crossings with it, the bench failed at ff, 3.0 V and 85 C: the first
   sample above the floor sat 4 mV ahead of the turn-on, 0.005 dB up in the hot part's
   rounding, and the cubic through it and the next three samples never met the floor. The
   rise is now first fitted from the second sample above the floor, and where that fit
   meets the floor beyond the first sample, the first sample is left out. A unit test
   rounds the turn-on of a known curve over 0.5 mV and places a sample inside it. The
   spline cannot see a rounding narrower than its steps, and on that curve the window
   comes out up to 0.03 dB away from a 0.2 mV sweep's, against 0.006 dB on the
   converter's own curves at 27 C, where the search runs.

Resistor bodies on the outputs
   The first feedback cell had no substrate pin and tied each rppd body to its output. The
   cell now has a vss pin, and the bodies sit on the substrate as drawn silicon would.

Top codes at low supply
   In the recorded run over the trim codes (Recorded runs, Gain over the trim codes),
   codes 13 to 15 give a highest gain of 14.1 to 14.9 dB at slow_hot, below the 15 dB of
   gain_high. A higher code raises I0 and moves the law to higher vc, and at 3.0 V the
   control range ends before the law reaches its top. In the yield record (Yield) the
   search chose codes 4 to 6 for all 200 slow parts and codes 5 to 7 for the 200 fast
   parts, and every trimmed part holds the gain rows at its corners. Codes 13 to 15 are
   therefore left out of use at 3.0 V and 85 C, as the datasheet states, and the case no
   longer stands in signoff/pending.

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
the circuit before the first attempt. The plan's estimate of 23 nV/rtHz counted only the
translinear devices. A deck that lists each device's part of the output noise at 10 MHz and
maximum gain (``benches/noise_devices.sp``, run at tt outside CI) showed that the V-I
stage's bias sinks were the largest part, because the folded follower passes every change
of its bias current on as signal. The first recorded attempt changed the following:

* the V-I sinks are degenerated by 2.8 kohm (0.45 V at the top code) and the fold sinks
  by 10 kohm, with their references degenerated to match
* R_deg falls from 5 to 3.34 kohm and R_f from 20 to 13.4 kohm, so the gain law is kept,
  and C_f rises from 140 to 210 fF to keep the feedback zero

Every locked row held at every corner in the whole run that the README's results come from
(CI run of commit 1e3cfe3), and the input-referred noise fell to 29.0 nV/rtHz at tt with the
offset loop in place.

The noise power at 29.0 nV/rtHz is 841 nV^2/Hz, and the row asks for 400. In the first
attempt's table of parts (below) the translinear quad held 335 nV^2/Hz (diode loads 171,
steering pair 164), the current sources of the V-I stage 312, the return sources 85, R_deg
56 and the input devices 38, and the output stage, the offset loop and the rest about 15.
With I_B R_deg, I_T / I_B and every device's gm/Id held, each of these parts is
proportional to R_deg. The quad's shot noise goes as I_B R_deg^2, a current source's noise
as gm R_deg^2, R_deg's own as R_deg and the input devices' as 1/gm, while the gain cell's
current goes as 1/R_deg.
Scaling alone would therefore need 2.1 times the gain cell's 0.68 mA at maximum gain (tt,
code 5), which is 7.0 mW in all against the 6 mW of the power row.

The parts that carry bias but no signal can be cut at no current within their headroom,
so they go first. The return sources and the follower loads can be degenerated, the shunts
and copies can run at a lower gm/Id, and the input devices can be wider. The quad, R_deg
and the V-I sinks' resistors, whose drop the top code and the i0 termination fix, fall only
with current. Estimated from the table of parts by the
same rules, scaling the V-I stage, the quad and the return sources together removes about
0.87 nV^2/Hz for each uA it adds. Copies and diode loads at k times I_B remove about 0.64
(at 2 (k - 1) I_B of current), and a larger I_T / I_B with a smaller R_f about 0.55, with the
quad's offset current growing as I_T. A smaller R_deg at the same I_B would spend the margin
of thd_headroom, which the design review keeps (finding 18). Three further attempts
followed, each checked with ``signoff sim signoff/rocvga.toml`` and ``--samples 0`` on
gain, gaincell, loop, offset and converter at the five corners, ac at slow_cold and
slow_hot, and thd, thd_headroom, power and noise at tt, and with ``--samples 10`` on the
offset at tt. pm_converter read 26.3 degrees at slow_hot_high in each of these runs, the
same as before the attempts, and it did not move with any change of the gain cell.

Quieter current sources (kept)
   The gain cell changed as follows:

   * the follower loads are degenerated by 8.3 kohm (0.35 V) and have a reference of
     their own, a quarter-size copy of the fold path, so that they match the fold sinks
     within 0.1 uA at the five corners
   * the return sources are degenerated by 3.5 kohm (0.34 V at code 5, 0.7 V at the top
     code), and a 6.2 kohm resistor under the reference cascode sets their VSD to 0.25 to
     0.5 V, which leaves the top code room at 3.0 V
   * the shunts and copies are 50/1 um in place of 70/0.5 um, which lowers their gm/Id
     from 9.0 to 5.7
   * the input devices and the copy cascodes are 200 um wide in place of 100 um, which
     raises the input devices' gm/Id from 10.3 to 13.1

   The noise fell to 25.4 nV/rtHz at tt. Power rose from 4.47 to 4.50 mW for the load
   reference's 10 uA. The slower shunts moved the follower loops' crossover from 96 to
   60 MHz at tt and the bandwidth from 39.6 to 34.8 MHz at slow_hot, and thd_headroom went
   from -48.5 to -47.8 dB. Every other row held.

Load reference above the fold sinks
   The loads' reference was first a plain mirror of nbias into a PMOS diode. Its drain sat
   1 V above the fold sinks' drains, and at fast_cold the loads ran 1.4 uA above the fold
   sinks, a current that comes off I_B (about 3 percent at code 0). The reference is now a
   quarter of the fold path with its own fold device, which holds the mirror's drain at the
   fold node, and a 41 kohm resistor from the diode's drain to its gate puts its VSD near
   the loads'.

Scaled gain cell (not kept)
   The V-I stage, the quad and the return sources were scaled by 1.72 with R_deg and R_f,
   which keeps I_B R_deg at every code and the gain law:

   * I_B = 43 I0 and I_T = 8.6 iexp in place of 25 I0 and 5 iexp, with every device of
     those paths 1.72 times as wide
   * R_deg 1.94 kohm and R_f 7.8 kohm with C_f 360 fF, and the V-I sinks' and return
     sources' resistors 1.63 and 2.04 kohm
   * the fold current and the bias branches are unchanged, and the follower compensation
     rose from 0.45 to 0.7 pF (below)

   The noise is 19.86 nV/rtHz at tt, which meets the stretch row, and the model gives
   19.86 nV/rtHz at tt as well. Power is 5.76 mW at tt, as the supply current at maximum
   gain rose from 1.35 to 1.74 mA. The OTA now drives the smaller R_f, so the highest gain
   at slow_hot fell from 17.99 to 17.49 dB and gain_high is 17.45 dB at worst. The offset
   loop's high-pass corner fell from 32.9 to 18.8 kHz at slow_hot, with the loop's gain
   through R_f. The bandwidth is 36.2 MHz at slow_hot, pm_cm 64.1 degrees at fast_cold, and
   the worst output offset over 30 mismatch seeds at tt 3.75 mV. The scaled devices take
   1.72 times their area.

   This design meets the stretch row, but it is not kept. It leaves 0.24 mW under the
   6 mW power row at tt, while the AGC mode's detector amplifier, peak detector, loop and
   rssi buffer are planned at 0.3 to 0.45 mW, and the supply current at maximum gain rises
   by 29 percent at every corner. The power at code 15 and 3.6 V was not measured on it.
   The stretch row gates nothing, so the power is kept for the AGC mode, and the gain cell
   stays at the first of these attempts.

Common-mode follower loop at 59 degrees
   With the scaled shunts and 0.45 pF of compensation, the common-mode follower loop had
   59.4 degrees at fast_cold with its crossover at 139 MHz. The fold node's capacitance grew
   with the input devices and the sinks while the fold current stayed at 40 uA, so its pole
   did not follow. 0.7 pF gives 64.1 degrees at 116 MHz.

Quad at L = 1 um (not kept)
   On the scaled gain cell, with the diode loads, the steering pair and the return
   replica at L = 1 um in place of 0.55 um at the same width, the quad ran at a gm/Id of 24.5 in place of 27.3 and the
   noise fell to 19.47 nV/rtHz at tt. Every row held, but the quad's higher inversion took
   the margins of the gain law and of the input headroom. gain_span fell from 20.24 to
   19.00 dB and gain_low rose from -2.61 to -1.29 dB at slow_cold, thd_headroom rose from
   -47.8 to -41.2 dB against its limit of -40 dB, and the bandwidth at slow_hot fell from
   36.2 to 31.3 MHz. For 0.4 nV/rtHz this was not kept, and the quad stays at 0.55 um.

The parts of the kept design (quieter current sources), input-referred, both sides
together, are from ``signoff sim signoff/rocvga.toml noise_devices --corner tt --samples 0``,
beside those of the first cut and of the first attempt:

.. list-table::
   :header-rows: 1

   * - devices
     - first cut (nV/rtHz)
     - first attempt (nV/rtHz)
     - kept design (nV/rtHz)
   * - diode loads (xdiode)
     - 19.7
     - 13.1
     - 13.1
   * - steering pair (xsteer)
     - 19.4
     - 12.8
     - 12.9
   * - R_deg
     - 9.1
     - 7.5
     - 7.5
   * - V-I bias sinks (xsink)
     - 21.2
     - 3.4, with 7.7 from their degeneration
     - 3.1, with 7.0 from their degeneration
   * - copies (xcopy)
     - 12.6
     - 8.4
     - 6.8
   * - shunts (xshunt)
     - 12.6
     - 8.4
     - 6.8
   * - input devices (xin)
     - 6.2
     - 6.2
     - 5.4
   * - return sources (xret)
     - 13.9
     - 9.2
     - 1.5, with 4.1 from their degeneration
   * - follower loads (xload)
     - 11.7
     - 8.9
     - 1.8, with 4.0 from their degeneration
   * - fold sinks (xsinkf)
     - 13.1
     - 1.5, with 4.4 from their degeneration
     - 1.4, with 4.0 from their degeneration
   * - R_f
     - 3.2
     - 2.7
     - 2.7
   * - offset loop
     - none
     - 1.8
     - 1.8
   * - total
     - 46.6
     - 29.0
     - 25.4

The rest is the quad and R_deg, whose parts fall only with the current of the whole gain
cell. The stretch row is missed at 25.4 nV/rtHz at tt (``signoff sim signoff/rocvga.toml
noise_devices noise --corner tt --samples 0`` on the kept design) after the three attempts
above and the one before them, and it stands in signoff/pending. A higher code raises I0,
I_B and I_T together at the same R_deg, so the quad's noise at the input grows as the
square root of I0. While the search's grid picked code 8 at tt, the CI run of commit
075e0f6 gave 27.3 nV/rtHz. With the search resolved (Integration, Trim search picked its
code by the vc grid) the code is 5 again, and the CI run of commit e5ddf3d gives
25.4 nV/rtHz. Meeting the row takes the scaled gain cell's 1.3 mW, which the power row
cannot spare beside the AGC mode.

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
   The flow checks the block with the platform's sg13g2_minimal.lydrc, which reports the
   global density and coverage rules of each layer with their minimum and maximum in one
   category (M1.j/k, AFil.g/g1, TM1.c/d). The first filter dropped every rule whose
   description named density or coverage, so a block over a maximum density would have
   passed. Only the minimum rules now stay out of the violations figure, because the chip's
   fill meets them. A marker of a joined category counts unless the block's own density of
   that layer, measured on the final GDS with fill and without slits, lies below the
   category's range. In the flow run ``python3 -m rocvga.logic flow --out build/work/flow``
   all 15 flagged categories lie below their minimum (Activ 10.8 %, GatPoly 10.5 %, Metal1
   8.4 %, Metal2 to Metal5 0.5 to 1.3 %, TopMetal1 18.0 %, TopMetal2 16.9 %), so 15 stay
   open in density_rules_open and the violations figure is 0.

Gate-level Icarus run
   The kit's standard-cell Verilog does not compile in Icarus as shipped, because its
   specify blocks hold ifnone on edge-sensitive paths. Without the specify blocks it
   compiles, but the delayed nets that the timing checks drove into the flops' primitives
   then float. The flow bench writes the library into its run folder with the specify
   blocks stripped and each delayed net assigned from its input, and runs both testbenches
   on the routed netlist without delays. The same flow run gives 0 failures and 0 unknown
   outputs.

Reset test passed a load synchroniser without reset
   In RTL, an unknown load_edge takes the else branch of the code register, so a load
   synchroniser left out of the reset gave no unknown output. The test also released the
   reset with load low, and the two clocks of the reset synchroniser flushed the unknown
   flops before the code register left reset. The reset test now also releases the reset
   with load held high after an unknown load during reset, and it runs on the routed
   netlist. With the synchroniser's reset removed, the RTL reset test gives 0 unknown
   outputs and the gate-level one 42.

Bench times in picoseconds
   The testbenches printed $time with %t beside the word ns, but %t prints in the
   simulation's precision of 1 ps, so a failure at 5740 ns read 5740000 ns. They now
   print $realtime in ns.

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

Power-up state lost on slow vdd ramps
   With vddd at 0 both pull-downs are off. At ff, 85 C the latch decides while vdd passes
   about 0.2 V, where every device conducts only leakage and a latch PMOS carries about
   30 pA. The 7 fF cmim couple C dV/dt, which is 2.5 pA on a 10 ms ramp to 3.6 V, so the
   latch's mismatch set the state. The power-up bench (``benches/level_shift_powerup.sp``,
   ramps of 1 us, 10 us, 1 ms and 10 ms, two shifters of each start level on each) was run
   on that cell with ``signoff sim signoff/rocvga.toml level_shift_powerup --corner
   fast_cold --samples 30 --at temp=85``. It missed level_shift_powerup_hot with 2 of 480
   shifters at the wrong level (seeds 10 and 18, both on the 10 ms ramp).

   Each latch node now has a leaker, an hv PMOS of 6/0.5 um held off by its gate at vdd,
   between the node and the start pin of the level that the node takes. It leaks 40 to
   50 pA at ff, 85 C into the node that must rise. The other leaker has the node that must
   fall as its source, so it stays further off and leaks slightly toward vss, and no
   selection switch is needed. The cmim stay for ramps of 10 us and faster, which the
   leakage cannot follow. A transient of the cell alone, with a gate offset swept on each
   latch device in turn, put the old cell at about 2.5 sigma of combined threshold
   mismatch on a 10 ms ramp at ff, 85 C, and the new one at 10.3 sigma or more at the five
   corners and at ff, 85 C, on every ramp. The signoff run above now holds every shifter
   on all 30 seeds, and so does the same run with ``--at vdd=3.0`` added.

   The leakers add about 0.13 nA a shifter at ff, 85 C with vddd off (idle_off_na is
   0.175 nA against 0.044 nA before). With vddd up idle_on_na is 0.28 nA there. The rows
   level_shift_idle and level_shift_idle_off hold both below 1 nA at every corner. The
   falling delay at slow_hot grew from 3.47 to 3.82 ns.

Wider keeper for the power-up state
   A 12 um keeper in series with a switch from the start pin, on the node that must fall,
   reached about 6 sigma at ff, 85 C. Its gate and drain loaded the latch nodes and raised
   the rising delay to 20.9 ns at slow_cold, so it was dropped for the leakers.

Inputs shared in the power-up bench
   With one buffer driving the inputs of all 16 shifters, the leakage from each high
   node through xnb charged the common input until xna turned on in the shifters that
   start at 0, and four flipped together at 70 us on one seed at ff, 85 C. Each shifter
   now has its own buffer, as each has its own flop in rocvga.

Latch stepped over its decision
   With a 20 us step on the 10 ms ramp a latch near its decision at ss, -40 C jumped to
   the wrong state in one step, where a 2 us or 0.2 us step kept it. The power-up bench
   holds its step to 2 us, which takes about 20 s a run.

Input load of a shifter
   The trim logic's output sees more than the gate of xna. On a falling edge the high
   latch node discharges through xnb into the driver, and the latch PMOS conducts until
   the other node rises. input_cap_ff in ``benches/level_shift.sp`` is the charge into
   the in pin over an edge divided by its 1.2 V swing, vddd at 1.2 V, no wire, the larger
   of both edges and start levels. ``signoff sim signoff/rocvga.toml level_shift
   --corner tt,slow_cold,slow_hot,fast_cold,slow_hot_high`` gives:

   ============= ============ ============
   corner        rising (fF)  falling (fF)
   ============= ============ ============
   tt            49.2         115.8
   slow_cold     45.0         104.4
   slow_hot      45.3         107.5
   fast_cold     54.5         124.5
   slow_hot_high 50.0         126.2
   ============= ============ ============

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
