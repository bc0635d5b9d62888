Design notes
============

Each note is a design failure met while the chain was brought up, with its cause and the fix that
the cells and benches now carry. Every figure here comes from ngspice, from the bench that the note
names or otherwise from a scratch deck of the same block, at tt unless a corner is given. Figures of
the bias, pulse generator, ring and divider are from their extracted layout where the note says so,
and from the schematic otherwise. The rectifier, band-pass and amplifier are schematic only. The
notes under Model say where a figure comes from the model.

Rectifier and reader link
-------------------------

No model for a short low-threshold PMOS
   pfet_01v8_lvt has no model under L = 0.35 um ("could not find a valid modelname"). The
   rectifier's PMOS use L = 0.35 um, and the gm/ID tables skip pfet_01v8_lvt at 0.15 um.

Switch far too deep, then too shallow at ff_hot
   An nfet_01v8 of 0.6/0.15 um across the coil gave 6.3 dB, and 0.42/0.45 um gave 1.8 dB. 0.42/0.2 um
   gave 3.5 dB at tt but 2.97 dB at ff_hot, where the detuned tank leaves the switch a smaller share
   of the loss. With the narrow rectifier the switch was 0.42/0.18 um, which gave 3.62 dB at tt,
   5.71 dB at ss_cold and 3.11 dB at ff_hot (see Switch against the wide rectifier).

Detuned tank hidden by the link
   With C_R at 4.0 pF the loaded tank read 4.11 pF against the 4.59 pF that resonates the coil at
   406 MHz, and the link, sized for that tank, still delivered power. C_R became 4.48 pF, so the
   loaded tank read 4.59 pF. The tuned tank delivers less to the rectifier (28 uW against 38 uW),
   because a tuned tank's voltage is set by the coil's own loss, and vdc fell from 1.24 V to
   0.98 V.

Band-pass loaded by the amplifier
   The high-pass section with 0.5 pF of load moved the band to about 1.3 to 15.7 MHz, with a gain
   of 0.57 at 4 MHz. The high-pass capacitor is three times the amplifier's input.

Rectifier collapse at ss_cold and ff_hot
   With nfet_01v8_lvt of 3/0.15 um, pfet_01v8_lvt of 6/0.35 um and 0.8 pF coupling capacitors,
   vdc fell from 1.0 V at tt to 0.17 V at ss_cold, 0.32 V at ff_hot and 0.05 V at ss_cold_high.
   The MIM corner moves C_R by about 11 %, which detunes the tank by about 5.5 % while the link
   keeps its tt values, and the narrow rectifier sat near its turn-on, where a few dB less input
   cost most of vdc. A DC gate bias of 0.25 pF and about 465 kohm on each gate raised ss_cold's
   vdc only to 0.30 V and cost 0.23 V at tt, so it was taken out.

   The fix is a rectifier that conducts from a smaller swing. With 24/0.25 um and 48/0.35 um
   devices and 3.2 pF coupling capacitors, C_R and the link retuned at tt, the input resistance
   at tt is 3.1 kohm, the rectifier takes 48 uW of the coil's power against
   29 uW, and vdc is 1.74 V at tt, 0.82 V at ss_cold, 0.78 V at ff_hot and 0.60 V at ss_cold_high
   (rect_ripple). Scratch runs of other sizes (3 us windows) ranked them: NMOS at L 0.15 um leaked
   back in the envelope nulls and gave 0.44 V at ss_cold_high, 1.8 pF coupling capacitors 0.50 V,
   0.45 pF in stage 4 alone 0.38 V, and 32/0.5 um devices with 1.8 pF 0.35 V. The devices add only about
   0.49 pF to the tank, so the detuning itself is barely smaller; the margin comes from working
   further from turn-on.

Ripple share with the wide rectifier
   The wide rectifier gave a peak-to-peak ripple of 37.6 % of vdc at tt against the 40 % row,
   because vdc droops in the envelope nulls only through its own capacitance, and the band-pass
   input's 1.06 pF was the largest part of it. Smaller coupling capacitors in stage 4 or longer
   PMOS there added 1 to 2 points but cost a quarter of vdc at ss_cold_high. The band-pass's
   low-pass is now 15 kohm and 0.71 pF at the same 15 MHz, which gives 42.5 %. Its noise raised
   amp_noise's figure by about 1 %, and the margin at ff_hot_low_lv fell to 7.97 against 8, so
   stage 1's supply resistor went from 330 to 300 kohm, which gives 8.09 there and 5.71 uA at tt.

Well capacitance missing from the rectifier
   The schematic carried 20 fF of wire on vdc and nothing for its wells. The NMOS of stages 2 to 4
   need isolated p-wells in deep n-well and each PMOS pair an n-well at its own source. Their
   junctions, estimated from a planned floor plan with the kit's junction models at tt, are now
   capacitors in the cell (deep n-well 107 fF, each p-well 53 fF, each n-well 35 fF). As the
   kit's junction diodes they made rect_ripple more than five times slower. With the deep n-well
   on vdc in a first cut and then on s3, vdc's ripple share at tt fell from 42.5 % to 39.9 %
   (rect_ripple at 0.1 ns with the pre-warped link, schematic): the n-wells on s1 to s3 cost 1.0
   point, the deep n-well and p-wells on s3 1.2 points and stage 4's n-well on vdc 0.4 point. The
   band-pass's low-pass now uses 22.5 kohm and 0.47 pF in place of 15 kohm and 0.71 pF at the same
   15 MHz, which gives 43.8 %, and amp_noise's figure at ff_hot_low_lv rose by 1 % (88.0 to
   88.9 uV with the earlier amplifier). 18.75 kohm and 0.57 pF gave 42.1 %.

Chain step and the tank
   The trapezoidal rule makes the coil and every capacitor of the tank look tan(x)/x larger,
   x = pi 406 MHz h, which lowers the resonance by 0.54 % at the chain's 0.1 ns step. The reader
   link now scales both coils by (x/tan x)^2 from a parameter of the deck's step (hstep), so a
   run at 0.1 ns sees the tank near its physical frequency. rect_ripple at 0.1 ns with the
   pre-warped link against 20 ps (schematic, well loads, the wide rectifier) gave:

   ========  ==============  ===============  ===============  ===================
   Corner    vdc (V)         ripple (mV)      bp_mv (mV)       bp_min_mv_bs (mV)
             20 ps / 0.1 ns  20 ps / 0.1 ns   20 ps / 0.1 ns   20 ps / 0.1 ns
   ========  ==============  ===============  ===============  ===================
   tt        1.745 / 1.734   335.7 / 335.1    200.7 / 200.3    170.2 / 169.2
   ss_cold   0.815 / 0.798   212.5 / 208.7    115.8 / 113.6    71.7 / 69.8
   ff_hot    0.786 / 0.774   192.8 / 190.4    117.6 / 116.1    80.3 / 78.8
   ========  ==============  ===============  ===============  ===================

   Every figure lands within 2.6 % and on the low side, against 13 % high for vdc at ss_cold
   without the pre-warp. The chain decks run at 0.1 ns with it, and so does rect_ripple, whose
   runs took 100 s of CPU against 470 s at 20 ps (three at a time beside other simulations).
   backscatter_depth keeps 20 ps: at 0.1 ns with the pre-warp it read depths 0.04 to 0.07 dB
   deeper (3.200 against 3.149 dB at ff_hot_lv and 3.970 against 3.927 dB at ff_hot with the
   0.77 um switch), on the side that would hide a miss, where its row at ff_hot_lv has 0.15 dB
   left.

Switch against the wide rectifier
   With the rectifier's input resistance at about 3 kohm, the 0.42/0.18 um switch gave 1.5 dB at tt.
   A 0.84/0.15 um switch gave 3.56 dB at ff, 80 C, 1.62 V with high passives, but 12.0 dB at ss,
   1.98 V, -20 C with high passives, where the switched IM2 cycles fell to a fifth of the others
   at the band-pass output and chain_backscatter missed pulses in 10 of 32 periods (7 of 32 at
   1.62 V with 8.6 dB). The depth spreads because the slow rectifier's conversion is steeper and
   the switch's gate drive is strongest there. A poly resistor in series with a wider switch
   removed the gate drive's share but not the rectifier's, and left 2.45 to 3.29 dB at the fast
   corners against 7.4 to 10.7 dB at ss_cold. The switch was 0.7/0.15 um: 3.46 dB at ff_hot,
   8.7 dB at ss_cold_high_hv, where the chain locked, and 2.77 dB at ff_hot_lv. With the switch
   retimed to the envelope's crest it is 0.77/0.15 um (see Switch retimed to the envelope's crest).

Switched cycles that the floor's sine does not cover
   With the two-stage amplifier, chain_backscatter at ss, 1.62 V, -20 C with high passives missed
   pulses in 10 of 32 reference periods, although rect_ripple gave 2.5 mV in the switched cycles
   there against a floor of 0.6 mV. The switch then changed state at the envelope's nulls, so
   alternate IM2 cycles charged vdc at full and at reduced power. The small cycle rode on the
   2 MHz step that the large one leaves on vdc, which the 2.5 MHz high-pass passes in part and
   stage 2's output pole near 1.5 MHz favours, so it never crossed the replica's trip point.
   At 75 uW, 3 dB under the specified power, the cycles at the band-pass output were 15.7 and
   1.3 mV at ss_cold with a step of 10 mV, and chain_backscatter missed every small cycle at
   ss_cold, ss_cold_high and ss_cold_high_hv.

Switch retimed to the envelope's crest
   A scratch sweep of the switch drive's delay in rect_ripple at 75 uW (schematic front end, 20 ps)
   showed where the cycles come out alike. With the drive's edges at the envelope's crest the two
   cycles were 9.1 and 8.8 mV at ss_cold and 77 and 76 mV at tt. 10 ns after the crest they were
   10.5 and 6.4 mV (84 and 67 mV at tt), 20 ns after 11.3 and 3.9 mV, and from 60 ns to 190 ns
   after 11.7 and 1.0 mV. The rectifier conducts only near the crest, so the switch must change
   state within about 15 ns of it for the cycles to match.

   A divider that takes bs_drive from osc's falling edge, a quarter of clk_out's period later
   than clk_out, put the switch's edges 57 to 68 ns after the crest at tt and ss_cold, and the
   cycles at ss_cold stayed at 15.7 and 1.5 mV (chain_backscatter at 75 uW, extracted core). The
   divider's latch now opens when stage 2's output rises, one stage delay (about 42 ns at lock)
   earlier, and the ring gives that phase through a minimum inverter (early). At 75 uW the edges
   fall 8, 19 and 43 ns after the crest at tt, ss_cold and ff_hot, the cycles are 83 and 91 mV at
   tt, 15.0 and 12.6 mV at ss_cold and 21.0 and 12.4 mV at ff_hot, and the chain locks with the
   switch running at tt, ss_cold, ff_hot and ff_hot_lv. At the specified power the edges fall 0
   to 55 ns after the crest over tt, ss_cold, ff_hot, ss_cold_high_hv and ff_hot_lv, later where the
   ring's f0 is lower, and the smallest cycle at ss_cold_high_hv rose from 18.7 to 68 mV. At
   ss_cold_high, whose ring runs a period-2 orbit at 4 MHz, the edges wander from 57 to 90 ns
   after the crest. The extra inverter slowed f0 at tt from 3.73 to 3.66 MHz (ring_free,
   extracted), which was left, because the low edge at ff_hot_low_lv gains what the high edge at
   ss_cold_high loses.

   These runs used the two-stage amplifier as it was before this change. With the landed cells
   (the amplifier with stage 1's new bias, the 0.77 um switch) chain_backscatter at 75 uW locks at
   tt, ss_cold, ff_hot and ff_hot_lv, and misses at ss_cold_high, ss_cold_high_hv, ff_hot_low and
   ff_hot_low_lv. There the loop settles with one injection pulse every 500 ns and the switch's
   edges 50 to 75 ns after the crest, so the cycles differ four- to fivefold and keep it there,
   also when bs_en rises only at 4 us, after the clock has locked. A latch opened by the squared
   tone's falling edge instead of the ring put the edges between 20 ns before and 33 ns after the
   crest at tt, ss_cold, ff_hot and three crossings, less spread than from the ring,
   but each IM2 cycle's first half then alternates between switched and open, the injection
   pulses' spacing alternated by up to 0.24 of a cycle, and the chain lost lock at ss_cold_high
   and ss_cold_high_hv at the specified power (scratch runs with the narrowed amplifier).

   With the cycles alike the switch can be deeper. 0.84 um gave 3.56 dB at ff_hot_lv but lost
   lock at ss_cold_high at the specified power, where the edges sat 105 ns after the crest. 0.77 um
   gives 3.16 dB at ff_hot_lv and locks at ss_cold_high (backscatter_depth at 20 ps and
   chain_backscatter, scratch runs).

Amplifier
---------

Slow start-up
   With a 2.1 pF coupling capacitor and 1.3 Mohm of feedback resistance, settle_us was 4.7 us at
   ff_hot, because the capacitor charges through the resistor. 0.52 pF and 360 kohm settle in 1.1
   to 1.4 us.

Input too heavy
   With 1 pF and 0.7 Mohm the input was 47 to 57 kohm at 4 MHz and cost 1.6 dB at the band-pass
   output. 0.52 pF and 360 kohm give 68 to 114 kohm and 0.1 to 0.9 dB.

Phase margin lost to a large feedback resistor
   1 Mohm with 0.52 pF gave 49 to 53 degrees, because a larger resistor lowers the output pole
   against the loop's crossing. 360 kohm gives 70 to 85 degrees.

Loop gain sign
   The first loop-gain formula, Ti = -iy/ix, put the loop phase at +90 degrees. With the test
   currents' directions of amp_loop the return ratio is Ti = iy/ix, which matches a scratch copy of
   the cell broken by a real series source.

False edges in amp_floor
   Thresholds taken from the measured levels collapsed when one period stayed high, and the bench
   printed edges and rise times that were not there. Thresholds are at vdd/2, and rise and fall
   are printed only for a clean full-swing set of edges.

The notes below come from the two-stage amplifier that brought the floor from 6 mV to 0.6 mV
(amp_floor, amp_noise, amp_loop and amp_startup, schematic amplifier with the extracted pulse
generator as load).

Noisy NMOS in the low-noise stage
   In the kit's models an nfet gives about twice the thermal noise per uS of a pfet_01v8_lvt at
   1 uA and 4 MHz. A 2 um nfet_01v8 in stage 1 raised the noise to 126 uV at the band-pass output.
   Stage 1 uses short lvt devices in weak inversion with the PMOS wider, and gives 62 uV at tt.

Stage 1 without a supply resistor
   A bare inverter at gm/ID 15 to 20 sets its current from the thresholds, so it starves at
   ss_cold and runs away at ff_hot. 330 kohm from vdd sets the current from its own drop, 1.7 uA
   at ss_cold and 3.0 uA at ff_hot. With 0.8 pF on that rail, vs1 was 50 kohm at 4 MHz, which
   degenerated the PMOS and left the gain to the NMOS, and 3.2 to 4 pF slowed start-up. 1.9 pF is
   used.

Bias loop crossing inside the band
   Without a load on out1, stage 1's bias loop crossed at 5 MHz at ss_cold. A 0.1 uA diode load
   lowers the DC gain, and the loop crosses at 1.1 to 2.2 MHz.

Slow start-up of two stages
   With 1.6 Mohm in both feedback paths settle_us reached 4.46 us at ff_hot, because the input
   capacitor charges through stage 1's resistor while out1 sits at vs1, and stage 2 follows out1.
   1.2 Mohm in stage 1, 0.52 pF between the stages and 1.9 pF on vs1 settle in 2.0 to 3.3 us.

Stage 2 loading stage 1
   Stage 2's feedback at 0.7 Mohm loaded out1 through its Miller resistance and cut stage 1's gain
   from 7.6 to 4.7. Stage 2 uses 1.6 Mohm.

Replica that did not trip
   A squaring replica twice as long as stage 2 sat at 0.29 V at tt instead of its trip point. The
   replica is a copy of stage 2. A capacitor on out2 narrowed the noise band (73 to 61 to 65 uV)
   but cost gain at ss_cold, where stage 2 runs on 0.34 uA and sets the floor, so it was left
   out.

Noise over a band that the amplifier does not have
   amp_noise first integrated out2's noise from 2.5 to 15 MHz. Over 0.1 to 100 MHz, the whole band
   that reaches the replica, the same amplifier gave 75 to 88 uV at the band-pass output, and
   amp_floor's 0.6 mV drive was only 6.82 times that at ff_hot_low_lv and 7.55 at ss_cold against
   8. At ff_hot_low_lv a third of out2's noise power lay above 6 MHz, where stage 1's gain still
   rose (7 at 4 MHz, 12 at 8 MHz), and a third below 3 MHz, where stage 2's output pole near
   1.5 MHz gave more gain than at 4 MHz.

   A 0.13 pF capacitor on out1 (a roll-off near 6 MHz) and an interstage capacitor of 0.25 pF in
   place of 0.52 pF (a high-pass near 2.5 MHz) narrowed the band, and with a weaker diode load on
   out1 (L 16 um, about 45 nA), 3.2 pF on vs1 and 280 kohm in place of 300 kohm the ratio was 9.1
   to 12.9 at the three corners and five crossings. That amplifier broke lock with the switch
   running at the specified power at ss_cold_high and ss_cold_high_hv (CI of commit 4cd5781 and
   scratch runs of chain_backscatter): the injection pulses' spacing alternated by up to 0.17 of a
   cycle against 0.09 with the wide amplifier, and the slowest ring could not follow it. Each
   narrowing element alone broke it too: the out1 capacitor gave ratios of 8.32 at ff_hot_low_lv
   and the smaller interstage capacitor 8.25, and both lost lock there. The amplifier keeps its
   wide band with the bias changes alone (L 16 um diode, 3.2 pF, 280 kohm), which give 8.10 to
   8.48 at tt, ss_cold and ff_hot, 5.79 uA at tt, and lock with the switch running at every corner
   and crossing, but 7.26 to 7.80 at the three fast, hot crossings (open, signoff/pending).

   Other variants, with the narrowed band: 0.2 pF interstage with a 0.2 pF out1 capacitor left
   stage 2 at 52 degrees at ff_hot; 40 fF on out2 put a pole inside stage 2's loop and cut the
   ratio to 6.6 at the high-passive crossings; 30 to 50 kohm in series with the out1 capacitor
   turned the roll-off into a shelf (7.0 at ss_cold_high); 2.4 to 3.2 Mohm for stage 2's feedback
   resistor took its phase margin to 40 to 48 degrees; 0.9 to 1.0 Mohm for stage 1's added more
   noise current than its higher corner removed; and a 4 pF vs1 capacitor took stage 1's margin
   under 60 degrees. nfet_01v8_lvt has no model at L = 24 um.

Ring, pulse generator and divider
---------------------------------

Frequency moving with vdd
   With the capacitor swinging to vdd, f0 moved about 1.28 and 0.8 times at the corners, because
   the MIM also moves by up to 15 % once its edge term is counted. Each stage node is clamped by
   two stacked diode-connected NMOS, so the swing that sets the delay is two gate-source drops.
   These rise at ss and cold, where the MIM is low, and f0 stays within about 6 %.

Pulse wider than T0
   W = 8 um clamps and a 1 um detector added about 18 fF to each node and made the pulse 1.35 T0
   wide. Smaller clamp and detector devices bring the load outside the MIM to about 11 fF, and the
   delay cell's MIM is sized so that its whole node capacitance is a third of the stage's.

Extra ring edges from strong injection
   With R_S of 20 or 56 kohm the pulse pulled stage 2's node through its trip point while it sat
   on the high clamp, which added ring edges near f0 and left holes in the lock map. R_S of about
   110 kohm removed them at tt.

Transmission-gate divider racing through
   The first divider, static transmission-gate latches clocked by osc and a locally inverted
   clock, let both latches open together while the clocks crossed, so clk_out followed osc at
   ss_cold and skipped edges at tt. The divider is now an edge-triggered six-NAND flip-flop, which
   needs no inverted clock.

Divider toggling twice in coarse time steps
   With minimum-length gates the flip-flop switched within one 1 ns time step of the lock-range
   runs, and ngspice resolved its internal race wrongly and toggled twice on one osc edge. At
   0.5 ns and below it divided correctly. The flip-flop's gates are 1 um long, which gives delays of
   a few ns, far inside the 125 ns half period, and the lock-range runs are correct at 1 and 2 ns
   steps.

Delay cells against extracted wiring
   The first delay cells carried 11 of their 19.4 fF in devices and wire, so added wiring moved the
   pulse width three times as fast as T0. Each cell is now a ring stage scaled to three unit
   sources. With the ring's MIM it gave W/T0 of 1.12 to 1.22 on the schematic with estimated wire
   loads (pulse_width at tt, ss_cold, ff_hot and the crossings ss_cold_high and ff_hot_low_lv),
   because the pulse adds three reshaping delays and the AND gate. A 4.4 um MIM brought that to
   0.97 to 1.07. On the extracted cell the ratio rose to 1.27, because each detector node carries
   about 5 fF of wire on a 0.5 uA pull-up. The delay cells' detectors are now three times as wide
   on three times the load, like the rest of the cell, and with a 3.6 um MIM the extracted W/T0 is
   0.97 to 1.07 at the same five corners.

Ring slowed by extracted wiring
   With the MIM at 4.85 um the ring ran at 3.90 MHz at tt on the schematic and 3.30 MHz on the
   extracted cell. Adding the extracted wiring of one net group at a time to the schematic moved
   f0 by -17 % (stage nodes), -11 % (detector nodes) and -10 % (reshaping outputs). Because about
   a fifth of T0 now comes from wiring that does not follow the MIM corner, the spread over the
   corners and the two worst crossings fell from 1.53 to 1.46 times, and the extracted window
   became about 0.72 to 1.57 f0 (lockrange at tt, ss_cold, ss_cold_high and ff_hot_low_lv). A 4.45 um
   MIM gives 3.73 MHz at tt (ring_free, extracted), which leaves about 10 % at each end of the
   window, and 3.11 to 4.53 MHz over the corners and crossings.

MIM fringe in the extraction
   Magic counted about 2.9 fF per MIM between the top plate's fourth-metal strap and the bottom
   plate with the generator's default via array. One column of top-plate vias brings it to about
   0.9 fF.

Static current of the delay cells
   A delay node at rest on its clamp passes its whole source current, so with three unit sources
   the pulse generator draws 8.6 uA at tt with its input held low (ring_free) against about 3 uA
   before. The core's power at tt rose from 21.0 uW to 31.2 uW (chain_equal, extracted core), which
   stays inside the 40 uW limit.

Injection fault that the layout refused
   A planted fault with the injection device's gate on vss left the port inj with no device, and
   the layout script stops on such a port. The fault grounds the device's drain instead, which
   removes the injection just as well.

Model
-----

A fixed-point reading cut the high edge
   On the extracted core at tt the pulse resets stage 2 at every arrival phase, so the measured
   shift falls with a slope near -1 across most of the cycle and jumps by exactly one cycle (from
   -0.403 to +0.602) where stage 3 trips. Right after the jump the shift falls steeply, from +0.593
   at phase 0.4375 to +0.226 at 0.5625 (slopes of -3.7 and -2.2). The first cut of the model took
   the lock range from the fixed points whose slope lies between -2 and 0 (a contraction factor
   between -1 and 1). The steep piece then left a hole between r = 0.23 and 0.59, so the model
   stopped with an error where the transistor search locked up to 5.86 MHz (r = 0.365). At those
   phases the ring alternates between two arrival phases from pulse to pulse with no slip, and the
   edge counter rightly calls that locked. The model now iterates the map from eight start phases
   over the lock definition's window (8 us of settling, 8 us judged) and calls a frequency locked
   when no start slips. It gives 2.667 and 5.746 MHz against the transistors' 2.700 and 5.860 MHz
   (model bench at tt, extracted core, CI run of commit 3d60a1a), errors of 1.0 % and 3.6 % of the
   width. test_extracted_response_gives_the_transistor_edges holds the recorded response to these
   edges.

Crossings
---------

The shortest bench of every block was run at the five crossings with ``make crossings`` (extracted
core, schematic front end), ring_free, pulse_width and backscatter_depth on commit 1423e55 and the
amplifier and rectifier benches again with the landed amplifier, and lockrange at ff_hot_low_lv.
The figures below are from those runs, except the lock range at ss_cold_high, which comes from the
core before the switch latch's early inverter (3.106 MHz f0 then) and was not rerun. The settle
column comes from amp_startup runs of the landed amplifier in a scratch copy.

=================  =====  =====  =====  ======  =====  =====  ======  ======  =====
Crossing           f0     W/T0   PM     Settle  Rise   vdc    bp_min  Depth   Lock
                   MHz           deg    us      ns     V      mV      dB      MHz
=================  =====  =====  =====  ======  =====  =====  ======  ======  =====
ss_cold_high       3.058  0.932  75.9   3.25    1.14   0.586  51.0    7.35    2.251 to 4.884
ss_cold_high_hv    3.056  0.932  74.0   3.02    0.68   0.586  46.1    10.26
ff_hot_low         4.285  0.991  72.1   2.09    0.70   1.459  132.2   4.69
ff_hot_low_lv      4.429  0.968  73.3   2.29    0.93   1.459  133.4   3.52    3.267 to 6.966
ff_hot_lv          3.585  0.904  77.2   3.39    0.88   0.770  81.7    3.15
=================  =====  =====  =====  ======  =====  =====  ======  ======  =====

The amplifier's noise ratio over 0.1 to 100 MHz is 9.45 and 9.94 at the slow crossings and 7.26 to
7.80 at the three fast, hot ones (open, signoff/pending), and every crossing gives 16 amplifier
edges in 16 IM2 cycles with the switch running (rect_ripple, edges_bs).

The core holds its rows at every crossing. The front end's history there:

Rectifier at slow, cold, high MIM
   With the narrow rectifier vdc fell to 0.05 V at ss_cold_high and the switched-cycle band-pass
   output to 2.5 mV, and chain_backscatter gave 33 injection pulses where 32 are expected. With
   the wide rectifier vdc is 0.60 V there, the switched cycles give 36 mV, and chain_backscatter
   locks with 32 pulses (30.1 mV in the switched cycles).

Backscatter depth at fast, hot, 1.62 V
   The 0.42/0.18 um switch gave 2.74 dB and 2.64 dB at the two ff, 80 C, 1.62 V crossings, and the
   0.7/0.15 um switch with the wide rectifier 3.07 dB with low passives and 2.77 dB with high ones
   (see Switch against the wide rectifier). With the switch retimed to the envelope's crest the
   0.77/0.15 um switch gives 3.52 and 3.15 dB.

Benches
-------

Switched-cycle figures capped at 10 mV
   amp_floor_bs first started its cycle minima at 10 mV, so a sweep printed bp_large_mv = 10 at
   every level where the large cycles swung more. The minima now start above any swing; no row
   reads these figures, and the edge count was not affected.

Injection pulses judged on a grid under backscatter
   With the switch running, the pulses alternate 211 and 289 ns apart (chain_backscatter at
   ss_cold, extracted core), as design review row 5 expects. The first check anchored a 250 ns
   grid at the first pulse in the window and charged an early pulse before 16 us whose grid point
   lay past the window, and a first pulse more than one period into the window, so lock_backscatter
   printed no figure although clk_out was locked with 500.0 ns spacing. Each reference period now
   gets a bin centred on the pulses' mean phase, every bin must hold exactly one pulse, and every
   pulse must lie within a quarter period of the mean phase.

Search beyond the specification's edges
   Outside 3.6 to 4.4 MHz the search jumps to the edge predicted from f0 and bisects there, to
   save runs. A hole between the specification's edge and the edge found is therefore not seen,
   so low_mhz and high_mhz are the edges of the lock region next to the prediction. The binding
   rows only need 3.6 to 4.4 MHz, which is stepped at 40 kHz, but the stretch rows at 3.2 and
   4.8 MHz are read from the bracketed edges and would miss such a hole. At the nominal corners
   the search now steps the stretch spans too (Lock map of the extracted core).

Divider ratio counted from the expected spacing
   divider_ratio first counted clk_out periods as the span over the expected 500 ns, so a divider
   that divided by three still printed 2. It now counts periods from the measured spacing of the
   first two edges, as ring_free does.

Coarser steps in the front-end benches
   To cut CI's CPU time, the front-end benches were run with coarser maximum steps on a copy of
   the project (signoff sim at tt, ss_cold and ff_hot). backscatter_depth and rect_ripple at 0.1 ns in place of 20 ps
   gave 2.994 dB against 3.110 dB at ff_hot (under the 3 dB row), a ripple of 208.7 mV against
   212.1 mV at tt, and a switched-cycle band-pass floor of 12.1 mV against 8.5 mV at ss_cold.
   chain_equal at 0.2 ns in place of 0.1 ns locked at tt and ss_cold with 31.36 uW against
   31.19 uW. The rectifier's figures depend on the step at these sizes, so every front-end bench
   keeps its step, and CI stays over its CPU budget (signoff/pending, ci_time).

   A second try at 50 ps ran 2.2 to 2.4 times faster and moved every figure by 0.3 % or less at
   tt, but at ss_cold the ripple rose by 7 % and at ff_hot it fell by 4 %. The trapezoidal rule
   lowers an LC tank's resonance by the factor 2 atan(w h / 2) / (w h), 0.13 % at 50 ps and 0.53 %
   at 0.1 ns, and a tank that the MIM corner has detuned sits on the steep side of its
   response, where a shift that small moves the rectifier's output by several percent. At 0.1 ns,
   the chain decks' step, rect_ripple gave a switched-cycle band-pass output of 12.7 mV against
   8.5 mV at 20 ps at ss_cold (low MIM, resonance above the tones) and a ripple 18 % low at ff_hot
   (high MIM, below them). The front end's margins are therefore judged in rect_ripple and
   backscatter_depth at 20 ps, and the chain runs at 0.1 ns judge lock. Shorter windows (2 to 4 us
   in place of 3 to 7 us, or 4 to 6 us in place of 4 to 8 us) moved bp_min_mv_bs by 4.5 % and
   depth_db by 0.04 to 0.11 dB, so the windows stay.

Noise input without an AC value
   The model bench's first .noise run stopped with "noise simulation(s) aborted", because the
   input source named in the noise command had no AC value. The probe source now carries ac 1; the
   output is the summed charging current, so the input only names the gain reference.

Searches stopped by the time-out
   In the CI of commit bfd21cb, run while other simulations filled the machine (up to 19 on 8
   cores), the searches of ff_hot's mismatch samples 1 to 3 passed signoff's default 30 minutes
   part-way through their edge runs and gave no figure, so lock_range_low_mismatch and
   lock_range_high_mismatch failed. The lock-range benches now allow 60 minutes. A search takes
   up to 15 minutes on a quiet machine.

Noise plots in one ngspice library
   The model bench's amplifier noise first read 0.0 uV, because ``setplot noise1`` chose the
   charging-current noise run earlier in the same shared library. The bench now takes the plot
   before the integral (``setplot previous``) and refuses a spectrum whose band and point count
   differ from the run's. In a deck, ``alter @iv$stage[acmag]`` reads ``$stage[...]`` as a list
   index and alters nothing (``@{$stage}`` works), and a save list drops the noise vectors, so
   amp_noise deletes its saves after the settling run.

Parameters inside .control
   .csparam does not work inside .control. It must stand in the netlist, after .tran.

Measures printed as figures
   Every meas prints its own name = value line, which signoff reads as a figure. Measures that only
   feed a printed figure are sent to /dev/null.

Plot names under signoff
   Plot numbering differs when signoff runs a deck, so a deck that runs several analyses keeps
   the name of each plot from $curplot. Inside let, < and > are read as redirection, so lt and gt
   are used.

Backscatter depth inside the chain run
   The rectifier's input power was taken from the chain run itself, as the tag's input power less
   the switch channel's, averaged over the switch's closed and open half periods. The estimate
   agrees with ammeters to five digits when the switch is held, but in the running chain it read
   67 % at tt, 116 % at ss_cold and 2 % at ff_hot, because the rectifier's coupling and storage
   capacitors move more energy between the two half periods than the rectifier dissipates. The
   depth is judged with the switch held (backscatter_depth, at every corner), and the chain run
   only has to show that the switch gate toggles with clk_out.

Tag input power from one terminal
   The first backscatter_depth took the power as v(rf_p, rf_n) times the current into rf_p. Part
   of the rectifier's current returns through vss, so the power is now summed over both coil
   terminals against vss. The held-switch figures moved by less than 0.1 %, but the chain's
   half-period estimate depended on it.

Time step of the lock-range runs
   A coarser maximum step would shorten every lock run, so the whole search was run at tt at 1, 2,
   3 and 4 ns on one schematic netlist, with the drive measured alike in each (the bench's
   ``--step`` option). The low edge moved by 34 kHz or more from 2 ns upwards, against the 10 kHz
   resolution of the search, so the lock runs keep the 1 ns step. The 2 ns search was stopped before
   its high edge was bisected to 10 kHz.

   ====  ========  ==========================  ==============  ========================
   Step  f0 (MHz)  Early start, low end (MHz)  Low edge (MHz)  High edge (MHz)
   ====  ========  ==========================  ==============  ========================
   1 ns  3.901     locks 2.721, fails 2.711    2.721           5.900
   2 ns  3.893     locks 2.755, fails 2.745    2.775           locks 5.857, fails 5.877
   3 ns  3.901     locks 2.761, fails 2.751    2.802           5.910
   4 ns  3.971     locks 2.800, fails 2.790    2.818           5.876
   ====  ========  ==========================  ==============  ========================

   The low edge is the worse of the two start phases, so it lies above the early start's edge
   wherever the later start failed first.

   On the extracted core at tt a 1.5 ns step gave 2.722 and 5.842 MHz against 2.699 and
   5.855 MHz at 1 ns, a shift of 23 and 13 kHz, so the step stays 1 ns for every run that can
   decide an edge (see the next note).

Lock-range search over its CPU budget
   A search ran 37 to 41 transients at the 1 ns step and took 663 to 748 s of CPU in CI, against
   420 s. The 4 MHz check from both start phases and the 40 kHz steps inside 3.6 to 4.4 MHz are
   22 runs that lie hundreds of kHz from either edge. They now run in a second deck of the same
   ngspice session at a 4 ns maximum step with ``.option bypass=1``, at 8 to 12 s a run against
   20 to 30 s at 1 ns. A coarse failure is rerun at 1 ns, and so is every coarse pass less than
   300 kHz inside an edge. Every run beyond the specification's edges is a 1 ns run without
   bypass, so an edge is still a frequency that locks at 1 ns from both start phases, next to a
   1 ns failure at most 10 kHz beyond it.

   The first probe of the low edge is placed at 0.728 f0, and that of the high edge at 0.512 f0
   plus 1.462 times the low edge found, both fitted to the 14 searches of the previous CI run. The
   bracket grows from 20 kHz. Where the later start fails at an edge, the probe moves inwards from
   10 kHz and the later start is run first. An edge takes 4 to 7 runs at 1 ns.

   The new searches ran under signoff sim, three at a time next to other jobs. Their CPU times
   moved by up to a fifth between repeats (ss_cold gave 399, 430 and 494 s with the same 36 runs),
   and in the same conditions the 1 ns search at tt took 850 s against 732 s in CI. Every coarse
   run locked, as every 1 ns run inside the specification had.

   ================  ===========================  ================================
   Row               1 ns search in CI            New search
                     runs, CPU, edges (MHz)       runs (coarse), CPU, edges (MHz)
   ================  ===========================  ================================
   tt                39, 732 s, 2.706 / 5.858     31 (22), 334 s, 2.706 / 5.856
   ss_cold           41, 735 s, 2.759 / 6.000     36 (22), 399 s, 2.760 / 6.001
   ff_hot            37, 730 s, 2.635 / 5.664     33 (22), 389 s, 2.644 / 5.670
   ss_cold sample 1  40, 741 s, 2.850 / 6.178     35 (22), 408 s, 2.842 / 6.186
   ss_cold sample 2  40, 748 s, 2.888 / 6.289     35 (22), 418 s, 2.880 / 6.291
   ff_hot sample 1   37, 710 s, 2.690 / 5.753     35 (22), 424 s, 2.689 / 5.754
   ff_hot sample 2   40, 809 s, 2.754 / 5.929     35 (22), 441 s, 2.754 / 5.941
   ff_hot_low_lv     37, 740 s, 3.274 / 7.107     35 (22), 398 s, 3.280 / 7.106
   ================  ===========================  ================================

   The edges are those of 1 ns runs and moved by 9 kHz or less, except the high edge of ff_hot
   sample 2. That difference lies in the 1 ns map itself, because the later start fails at
   5.939 MHz and locks at 5.941 MHz, and the new probes fell on the second.

   A coarse step moves the edges, so it decides nothing near them. A whole search at tt with every
   run at 4 ns and bypass gave edges of 2.786 and 5.837 MHz, 80 and 21 kHz from the 1 ns edges, and
   one at 3 ns gave 2.735 and 5.872 MHz. The 300 kHz margin is three times the largest shift seen
   at 4 ns (97 kHz on the schematic). Steps of 6 and 8 ns cost more than 4 ns, because more time
   points are rejected.

   Device bypass turns the decisions at the edges, so the 1 ns runs do without it. At tt with
   bypass, 2.706 MHz failed from both starts and 5.868 MHz locked, the opposite of the runs without
   it. In chain_equal at tt the option cut the CPU from 214 s to 187 s and left pulses, edges and
   slips unchanged, but moved core_uw from 31.188 to 31.691 uW and let the divider start in its
   other state, which moved clk_out by one injection period. The chain benches keep the default
   options.

CI within its budget
   The clean-clone CI of commit 3d60a1a took 209 CPU minutes and 33 min 37 s on 8 cores, and the
   same on two cores (commit 5bab471) 189 CPU minutes, against 150. Run alone at tt on this
   machine, a lock-range search took 305 s of CPU (22 coarse runs of about 7.5 s and 8 runs at
   1 ns of about 18 s), while the same searches in CI had taken 395 to 512 s: make check ran the
   three configurations side by side, each with a worker a core, so up to three times as many
   simulations as cores shared the machine. Four changes, in commit 87fd501:

   - make check runs signoff/incilock.toml with a worker a core and the other configurations one
     after another beside it with one worker (signoff run -j).
   - Every transient deck uses KLU. In chain_equal at tt KLU gave the same clk_out edges (to the
     picosecond) and the same core power as Sparse, in 157 s of CPU against 172 s. .noise stays on
     Sparse.
   - backscatter_depth averages 16 IM2 cycles from 4 us instead of 32 from 8 us (depth 3.100
     against 3.110 dB at ff_hot, 5.779 against 5.711 dB at ss_cold), and rect_ripple reads 16
     cycles from 3 us instead of from 6 us (every figure within 0.5 %).
   - The lock-range and model benches set their drive from one 6.5 us amplifier run, unloaded and
     then with 2 uA sunk and sourced, in place of three 5 us runs: 3.44 against 3.40 kohm output
     resistance and 1.178 against 1.179 ns ramp at tt, 14 s against 28 s of CPU.

   Tried and left out: a 1 ns run with KLU gave the same edges as Sparse and 7 % less CPU, and
   reltol = 1e-4, trtol = 1 or Gear integration in place of the 1 ns step cost more CPU than the
   step itself. A coarse step of 8 or 16 ns cost more than 4 ns, because more time points are
   rejected, and 16 ns locked in the other divider state. The same CI then took 143 CPU minutes
   and 22 min 37 s, with every configuration ending SIGNOFF PASS; a search took 305 to 404 s.

Solver options measured deck by deck
   Each deck that carried ``.option klu`` was run at tt with KLU and with Sparse, alternately, as
   whole ngspice processes (the signoff-written deck, CPU medians of two to four pairs, on this
   machine with other simulations running beside it). KLU was faster only in the chain:

   ==================  ==========  ==========  ==========
   Deck                KLU (s)     Sparse (s)  KLU/Sparse
   ==================  ==========  ==========  ==========
   chain_equal         213.7       271.5       0.79
   lock run, 1 ns      26.0        26.5        0.96
   lock run, 4 ns      13.7        12.9        1.07
   rect_ripple         188.9       158.0       1.20
   backscatter_depth   202.3       199.6       1.02
   amp_floor           90.1        86.9        1.04
   pulse_width         43.0        39.4        1.00
   ring_free           30.9        26.3        0.89
   ==================  ==========  ==========  ==========

   The lock-run figures include about 7 s of model loading. The two solvers gave the same clk_out
   edges in chain_equal (to 0.01 ps) and the same core power, the same figures in every other deck
   to the printed digits, and f0 of 3.7295 and 3.7275 MHz in ring_free. The ring_free pairs
   ranged from 0.74 to 1.50, so KLU was not shown faster there. KLU now stays in the three chain
   decks only. A looser ``reltol = 3e-3`` beside bypass in the coarse lock deck cut a run's CPU by
   about a quarter (9.7 against 13.3 s), but its runs slipped at 3.72 MHz at tt and 3.88 MHz at
   ss_cold, where the 1 ns runs lock, so the coarse deck keeps the default tolerances.

Lock map of the extracted core
   A lock map shows what the search can't, a hole anywhere between the edges. ``make lockmap``
   runs the core through signoff sim at tt, ss_cold and ff_hot on a grid of 2 % steps through
   4 MHz, from 0.65 to 1.7 times the measured f0, and extends an end that still locks. Every point
   starts early and runs at 4 ns with bypass, and a coarse failure is rerun at 1 ns, whose result
   counts. A hole is a point that fails between two that lock. The run below (make lockmap,
   extracted core, schematic front end, one corner after another next to two lock-range searches)
   found no hole at any corner, in 2903 s of CPU in all.

   =======  =====  ==============  ======  ===========  ==============  =====
   Corner   f0     Span mapped     Points  1 ns reruns  Points locked   CPU
            MHz    MHz                                  MHz             s
   =======  =====  ==============  ======  ===========  ==============  =====
   tt       3.732  2.390 to 6.434  51      13           2.746 to 5.827  1041
   ss_cold  3.860  2.487 to 6.562  50      13           2.801 to 5.944  954
   ff_hot   3.561  2.297 to 6.063  50      12           2.639 to 5.601  909
   =======  =====  ==============  ======  ===========  ==============  =====

   The locked points lie up to 2 % inside the searched edges, as the grid places them. Four
   coarse failures locked at 1 ns: 2.746 MHz at tt, 2.801 and 3.845 MHz at ss_cold and 2.639 MHz
   at ff_hot. The one at 3.845 MHz lies inside the specification, where the search reruns its own
   coarse failures the same way. The lock decks dropped ``.option klu`` between the ss_cold and
   ff_hot maps, so ff_hot ran on Sparse and the other two on KLU.

   The search now steps on from 3.6 and 4.4 MHz to the stretch rows' 3.2 and 4.8 MHz, in steps of
   at most 2 % run coarsely first, and brackets from the prediction only beyond them. A hole there,
   the blind spot of Search beyond the specification's edges, is therefore found. The eleven
   stretch steps are skipped for a mismatch sample (signoff sets SIGNOFF_SEED only for a sample),
   because no stretch row is held on samples. At tt (signoff sim, extracted core, three
   simulations at a time) the search ran 46 runs, 33 of them coarse, in 662 s of CPU, of which the
   stretch steps took 128 s, and gave the same edges as before, 2.707 and 5.858 MHz. At
   ff_hot_low_lv, whose low edge of 3.282 MHz lies in a stretch span, it ran 51 runs (32 coarse)
   in 918 s, against 35 (22) in 398 s without the stretch steps, because the stretch steps within
   300 kHz of that edge are rerun at 1 ns. signoff/crossings.toml holds no stretch row, so its
   search is run with ``--no-stretch`` and stops its steps at 3.6 and 4.4 MHz.

Mismatch at the crossing with the least margin
   ``make crossing-mismatch`` runs the lock-range search at ff_hot_low_lv, the crossing with the
   least margin on the low edge, with five fixed-seed mismatch samples beside the nominal run. Its
   run (extracted core, schematic front end, two searches at a time) gave the following edges.

   ========  ======  ==============  ===============
   Run       f0      Low edge (MHz)  High edge (MHz)
             MHz
   ========  ======  ==============  ===============
   Nominal   4.533   3.282           7.109
   Sample 1  4.643   3.360           7.239
   Sample 2  4.708   3.427           7.441
   Sample 3  4.550   3.293           7.164
   Sample 4  4.610   3.346           7.272
   Sample 5  4.478   3.250           7.134
   ========  ======  ==============  ===============

   The worst sample's low edge, 3.427 MHz, lies 173 kHz under the row's 3.6 MHz, and every
   sample's low edge lies between 0.724 and 0.728 times its own f0. The crossing rows are held
   without samples, so these figures gate nothing. Sample 5 ran on Sparse, after the lock decks
   dropped ``.option klu``, and the other runs on KLU.

Duty cycle from coarse runs
   The duty bench was tried with the lock-range search's coarse runs (4 ns with bypass) at the two
   slow crossings with high passives. At 4.4 MHz the coarse runs showed the ring's period-2 orbit
   but smaller, 23.8 and 21.1 ns of alternation against 32.2 and 27.4 ns at 1 ns, and put the short
   period in the other half of clk_out (52.9 % and 47.7 % against 46.8 % and 53.3 %). The coarse
   step understates the orbit by about a quarter, so the duty bench runs at 1 ns. At the three
   corners and at ff_hot_low_lv the search's own coarse runs give the figure, and there the
   alternation is at most 2.6 ns.

CI on a slower machine
   The clean-clone CI of commit 9744575 (``time bash .ci/run``, empty HOME, 8 cores) ended with
   SIGNOFF PASS for all three configurations in 43 min 21 s and 300 CPU minutes, against 22 min
   37 s and 143 CPU minutes for commit 87fd501 on the machine of the previous figures. On this
   machine chain_equal at tt takes 218 s of CPU alone against 160 s there, and its runs in CI took
   342 to 378 s each, beside seven other simulations. A lock-range search took 661 to 916 s in CI
   against 305 to 404 s there. Held to two cores (commit ad14703) the same CI took 115 min 50 s,
   but only 227 CPU minutes, because two runs at once take little more than their CPU alone. The
   stretch steps add 11 coarse runs at each of the three corners, and the duty bench four two-run
   benches. The model bench's fault now reruns only the 145 s
   phase response in place of the 602 s model bench. Listing the model and lock-range benches
   first in signoff/incilock.toml did not make them start first (commit ad14703, two-core run),
   because signoff starts the benches in the order of the rows that read them, the locked rows
   first, so the configuration keeps its order.
