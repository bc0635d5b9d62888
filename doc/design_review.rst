Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each row below is a
fault that the review showed with a concrete failing case, the fix that the design carries, and the
bench or test that covers it. Rows 12 to 16 come from a second reading of the plan and the
specification, and each was checked against the circuit as built. Rows 17 to 25 come from a
reading of the landed schematic chain, with the crossing corners run on it, and from a reading of
the plan for the drawn core. Rows 26 and 27 come from a reading of the plan for the model, and rows
28 to 34 from a reading of the landed drawn core, model and logic, checked by runs of the landed
benches. Rows 35 to 37 come from a reading of the plan for the front end's sensitivity, each
checked by runs of the landed schematic front end, and rows 38 to 43 from a reading of the landed
wide front end and two-stage amplifier, checked by runs of the landed benches. The figures in the failing cases of rows 1 to 16 are hand calculations on the plan, those
of rows 17 to 25 come from the schematic benches named there, and those of rows 28 to 34 from runs
of the landed extracted core and a clean-clone CI of the landed commit. The figures in the fixes
come from the benches in the last column, on the extracted core where the row says so and on the
schematic otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The locked corners paired high MIM with 1.62 V and low MIM with 1.98 V, which cancels the
       ring's frequency spread (0.97 and 1.05 times), so a window of 3.75 to 4.32 MHz passed CI.
     - high
     - ss_cold carries low resistors and MIM, ff_hot high ones, so f0 moves furthest at the
       locked corners. Mismatch is drawn at those two corners.
     - lock_range_low, lock_range_high and their mismatch rows; the crossing runs outside CI
       (pending until recorded).
   * - 2
     - f0 was budgeted at 4.0 MHz from 1 uA and 40 fF (it is 4.6 MHz), and the lock window was
       assumed wider above f0, while the reference paper's Section III-C bounds it above.
     - high
     - f0 at tt sits above 4 MHz. The window must span 1.6 in f/f0 at the weakest injection.
     - ring_free (f0_mhz) at every corner, lockrange.
   * - 3
     - IM2 was budgeted as linear in input power. 3 dB less input costs 6 dB of IM2, and at ff_hot
       with the switch on the ripple reached the amplifier under its floor.
     - high
     - The ripple at tt is at least 200 mV peak and 40 % of vdc peak-to-peak. The amplifier's
       floor is taken from the rectifier and band-pass at ss_cold in switched cycles.
     - rect_ripple (ripple and band-pass output, switch on and off), amp_floor.
   * - 4
     - A slow vdc (100 mV ripple on 1.5 to 2 V) lets the switched cycles' lower crest fail to
       recharge vdc, so the ring is injected only every 500 ns.
     - medium
     - 100 kohm times the whole vdc capacitance, band-pass input included, is at most 0.45 us at
       every corner.
     - rect_ripple (tau_us and recharge in switched cycles), chain_backscatter.
   * - 5
     - Alternate IM2 humps of height 1 and 0.71 shift the squared edges, so the ring is pulled to
       1.14 and 0.89 in f/f0 on alternate cycles, which an even drive never tests.
     - medium
     - chain_backscatter is run at every corner and is the test.
     - lock_backscatter.
   * - 6
     - With nfet_01v8 and pfet_01v8, Vthn plus abs(Vthp) is about 1.73 V at ss and -20 C, over the
       1.62 V supply, and a 20 mV input gives no edge.
     - high
     - The gain stage's PMOS is pfet_01v8_lvt, and the first squaring inverter is a scaled
       replica of the gain stage.
     - amp_startup, amp_stability and amp_floor at ss_cold.
   * - 7
     - pfet_01v8_lvt's threshold is about 0.68 V at ss and -20 C against a detuned crest of 0.56
       to 0.73 V, so vdc and its ripple fall by more than 3 dB.
     - medium
     - A DC gate bias through the coupling capacitors where needed, and the amplifier's floor
       taken at this corner.
     - rect_ripple at ss_cold, every chain row at ss_cold.
   * - 8
     - Three delay cells drawn like ring stages give a 126 ns pulse, the whole high phase of a
       4 MHz square, so the ring is forced rather than pulled.
     - medium
     - Each delay cell has the ring stage's unit current source and a third of its capacitance,
       so the pulse is about T0 and tracks it.
     - pulse_width (width_ratio) at every corner.
   * - 9
     - A search in 2 % steps that stops after two failures steps over a hole at 4.16 MHz, and 39
       fresh ngspice runs spend 8 minutes loading the kit.
     - medium
     - Steps of at most 40 kHz to the specification's edges, 4 MHz must lock, each edge is the
       first failure outwards, the passing end point is rerun half a period later, and one
       ngspice session serves the whole search.
     - tests/test_lockrange.py (a lock map with a hole, both start phases, step size), the
       lockrange run time.
   * - 10
     - A locked run cut at 15.6 us still shows 16 edges, and a fixed count of 16 charges slips to
       a locked 3.6 MHz run at some start phases.
     - medium
     - Lock is judged on a grid anchored at the first edge in the window, with
       floor((16 us - e0) f/2) + 1 points, and a record that does not cover the window is an
       error.
     - tests/test_slips.py (3.6 MHz from two start phases, a record cut at 15.6 us, a gap).
   * - 11
     - Sixteen arrival phases 16 ns apart can miss the phase response's sharp peak by up to
       18 % of the lock range's width, against a 10 % limit.
     - medium
     - The model refines the extremes to 1 ns by bisecting the arrival phase.
     - The model and its sawtooth test (pending, not built yet).
   * - 12
     - An external capacitor on vdc (a regulator's usual 100 pF input capacitor) raises the
       time constant to 10 us, so the 4 MHz ripple falls about tenfold and the clock runs free,
       while every chain bench still passes with its bare 100 kohm load.
     - high
     - See the vdc row of the port table in the README. The chain benches load vdc with the
       largest external capacitance that the table allows, besides 100 kohm.
     - benches/chain.spice, every chain row.
   * - 13
     - A free-running ring within 1.7 % of 4 MHz gives 16 edges on the grid with no injection
       at all, so a dead amplifier passes every chain row.
     - high
     - The chain check refuses a run whose pulse generator does not give exactly one full-swing
       pulse per tone-difference period in the window, and then prints no slips figure.
     - incilock/chaincheck.py, tests/test_chaincheck.py, every chain row.
   * - 14
     - lock_backscatter passes with a switch that gives less than 3 dB, or none at all if
       bs_drive sticks low, because the depth only gated nothing.
     - medium
     - backscatter_depth holds the switch's depth, the rectifier's input power with the gate held
       low over that with it held high, to at least 3 dB at every corner. chain_backscatter prints
       no slips figure unless the switch gate toggles full swing on the 2 MHz grid of clk_out. The
       per-state input power inside the chain run was tried as the depth, and was dropped, because
       the rectifier's coupling and storage capacitors move more energy between the states than
       the rectifier takes at ss_cold and ff_hot (readings of 2 % and 116 %).
     - incilock/chaincheck.py, tests/test_chaincheck.py, lock_backscatter, backscatter_depth.
   * - 15
     - The search stopped at 3.0 and 5.0 MHz, inside a window of the planned width, so the
       model's edges had nothing true to be compared with.
     - medium
     - The search goes on outwards in 2 % steps until a real failure, up to guards at 2 and
       8 MHz, and an edge not found by then is an error. The model's edges are never clipped.
     - tests/test_lockrange.py (an edge beyond 5 MHz, a window past the guard).
   * - 16
     - A swing independent of vdd cannot hold f0 within 10 %, because the MIM spread alone moves
       f0 from 0.87 to 1.18 of its tt value, and locking 3.6 to 4.4 MHz at both extremes then
       needs a window of 1.65.
     - high
     - f0 is not held within 10 %. It is centred instead, so that the extracted window of about 0.72 to
       1.57 f0 covers 3.6 to 4.4 MHz at both ends of a spread of 1.46 (3.11 to 4.53 MHz over the
       locked corners and the crossings, extracted ring_free), with about 10 % left at each end
       for mismatch. The ring_f0 rows hold f0 inside 2.8 to 5.0 MHz, the budget of that window.
     - ring_f0_typical and ring_f0_spread in signoff/core.toml, crossing_ring_f0, lockrange.
   * - 17
     - At the crossings the ring's f0 ran from 3.55 MHz (ss, 1.62 V, -20 C, high passives) to
       5.46 MHz (ff, 1.62 V, 80 C, low passives), and with a window of 0.70 to 1.52 f0 the low
       edge was 3.67 MHz at ff, 1.98 V, 80 C, low passives. At 1.62 V the search stopped at its
       8 MHz guard with no figure.
     - high
     - f0 is centred in the window at 3.73 MHz at tt on the extracted core (ring MIM 4.45 um).
       The two crossings that hold the slowest and fastest ring are corners of
       signoff/crossings.toml with the lock-range rows at the specification's bounds, ring_free
       and pulse_width hold at all five crossings, and the search's guards follow the measured
       f0.
     - lock_range_low, lock_range_high and their mismatch rows on the extracted core,
       signoff/crossings.toml, ``make crossings``.
   * - 18
     - The grid was anchored at clk_out's own first edge, so a 2.02 MHz clock from 8.01 us gave
       17 on-grid edges where 16 were expected and printed slips = 0, and a ring running free
       near 4 MHz could pass every lock row.
     - high
     - clk_out's phase is judged against the reference itself (the tone difference in the chain
       benches, the drive in lockrange), and edges past the expected count are slips. A planted
       fault ties the injection device's gate to vss.
     - tests/test_slips.py, tests/test_chaincheck.py, the injection fault on lock_typical.
   * - 19
     - 11 of the delay cell's 19.4 fF were devices and wire against 20 % in a ring stage, so each
       fF of extracted wiring moved the pulse width three times as fast as T0 and could push
       width_ratio over 1.25 at the fast, low-MIM crossing.
     - medium
     - Each delay cell is a ring stage scaled to three unit sources, with clamps and detector
       three times as wide on three times the detector load and a 3.6 um MIM, so its wiring moves
       the pulse width and T0 alike.
     - pulse_width on the extracted core in signoff/incilock.toml and signoff/crossings.toml.
   * - 20
     - amp_floor drove a fixed 20 mV while the band-pass output in switched backscatter cycles at
       ss_cold is 8.5 mV (rect_ripple, bp_min_mv_bs), and no row tied the two.
     - medium
     - amp_floor drives 6 mV, and the row bp_floor holds bp_min_mv_bs at or above 6 mV at every
       corner.
     - bp_floor, amp_floor_edges and the other amp_floor rows.
   * - 21
     - CI took 236 CPU minutes, 170 of them in 13 lock-range searches of 53 to 61 transients, so a
       2-core machine could not finish it inside 120 minutes.
     - high
     - Fixed. The search ends a run as soon as the clock has clearly slipped, brackets each
       edge from the measured f0 outside 3.6 to 4.4 MHz, and keeps every gate (4 MHz locking from
       both phases, 40 kHz steps inside the specification's edges, 10 kHz resolution, the
       late-start rerun). The 22 runs inside 3.6 to 4.4 MHz run at a 4 ns step with device bypass,
       and every run that can decide an edge at 1 ns. The transient decks use KLU, the rectifier
       benches read shorter windows, one amplifier run sets each search's drive, and make check
       runs no more simulations than cores and one. In the clean-clone CI of commit 87fd501 a
       search took 305 to 404 s of CPU and the whole CI 143 CPU minutes and 22 min 37 s on 8 cores.
     - tests/test_lockrange.py, the CI time in the README.
   * - 22
     - The clamp was estimated to need 1.55 V at ss and -20 C, more than the source leaves at
       1.62 V, so the delay-setting swing would follow vdd.
     - none
     - No change. ring_free at ss, -20 C gave f0 within 0.1 % between 1.62 V and 1.98 V, and at
       ff, 80 C within 1.4 %.
     - ring_free at every corner and crossing.
   * - 23
     - Once a cell has a layout key every bench simulates its extracted netlist, so a circuit
       fault patched into a drawn cell's schematic alone changes nothing that is simulated.
     - high
     - A fault in a drawn cell patches the layout script and the schematic together, and its
       build runs ``make layout``.
     - The faults check of signoff/incilock.toml.
   * - 24
     - A common-centroid row shared by bias, pulse generator and ring cannot pass LVS cell by
       cell, and moving the sources into the bias cell leaves their nets as undrawn wires.
     - high
     - One centroid row with dummies inside the ring and one inside the pulse generator, and the
       bias reference devices in a row of their own. No device is shared between cells.
     - LVS of each cell in signoff/core.toml.
   * - 25
     - About 17 searches of at least 38 transients at 7 to 15 s each leave the CPU budget no
       margin.
     - medium
     - See row 21. Failing runs end early and the edges outside the specification are bracketed
       from the measured f0, so most of a search's runs are the 40 kHz steps inside 3.6 to
       4.4 MHz.
     - The lockrange figures runs and search_s, the CI time in the README.
   * - 26
     - One pulse resets stage 2 at any arrival phase, so the shift jumps by about half a cycle
       where stage 3 trips. Read within one period, a 0.52-cycle delay looks like a 0.48-cycle
       advance, and the model's high edge lands near 1.93 f0 against the 1.52 f0 measured, about
       half the lock range's width off against a 10 % row.
     - high
     - The model bench counts osc edges from before the pulse and reads the shift at the 4th and
       6th edge after its reference edge, so whole cycles stay in the shift. A phase whose two
       readings differ by more than 0.01 cycle is left out. The model iterates the map with the
       whole cycles kept, so only a 1:1 lock counts. On the extracted core at tt the jump is a
       whole cycle (-0.40 to +0.60), and the model's edges fall 1.0 % and 3.6 % of the width
       from the transistor search's.
     - tests/test_model.py (a response jumping from -0.52 to +0.35 cycle, and the recorded
       extracted response), model_low_edge and model_high_edge.
   * - 27
     - A wider pulse cannot fail the model's row. The model's high edge drops under 4.4 MHz only
       if the advance per pulse falls under 0.125 cycle, which needs a pulse over 3.25 T0, while
       the 4 MHz drive's high phase caps it near 125 ns (2.9 T0).
     - medium
     - The planted model fault weakens the injection instead. injection_resistor_long draws R_S
       20 times too long (2400 um, about 2.2 Mohm), which pulls the model's high edge under
       4.4 MHz while 4 MHz still locks, so the bench completes. With the patch the model
       bench gave a window of 3.32 to 4.00 MHz and transistor edges of 3.40 to 4.02 MHz
       (signoff sim at tt on a patched copy).
     - model_window_low and model_window_high (rows of the project's own), and the fault
       injection_resistor_long in the faults check of signoff/incilock.toml.
   * - 28
     - Mismatch was drawn only at ss_cold and ff_hot, where f0 sits mid-spread, and never at
       ff_hot_low_lv, whose low edge (3.28 MHz) leaves the least margin. The five samples at the
       locked corners moved the low edge up by as much as 4.3 %, which there would give
       3.42 MHz, and twice that 3.57 MHz.
     - medium
     - ``make crossing-mismatch`` runs the lock-range search with five fixed-seed samples at
       ff_hot_low_lv. Its run gave low edges of 3.250 to 3.427 MHz and high
       edges of 7.134 to 7.441 MHz (nominal 3.282 and 7.109 MHz), so the worst sample leaves
       173 kHz under 3.6 MHz.
     - ``make crossing-mismatch``, recorded in doc/design_notes.rst (Mismatch at the crossing
       with the least margin), and crossing_lock_range_low.
   * - 29
     - The search stepped 3.6 to 4.4 MHz and then bisected next to the edge that f0 predicts, so
       the spans from 4.4 MHz to the printed high edge (7.11 MHz at ff_hot_low_lv) and from
       3.6 MHz to the printed low edge were never run. A hole there would go unseen, and the
       stretch rows (3.2 to 4.8 MHz) were printed as met on spans that no run had covered.
     - medium
     - At a nominal corner the search now steps on from the specification's edges to the stretch
       edges in steps of at most 2 %, coarse first with a 1 ns rerun at any failure, before it
       brackets from the prediction. The mismatch samples, which hold no stretch row, stop at
       3.6 and 4.4 MHz. The datasheet says that a printed edge beyond 3.2 or 4.8 MHz is the
       edge next to the prediction. ``make lockmap`` maps the whole span in 2 % steps at tt,
       ss_cold and ff_hot. Its run found no hole, with locked points from 2.746 to
       5.827 MHz at tt, 2.801 to 5.944 MHz at ss_cold and 2.639 to 5.601 MHz at ff_hot.
     - tests/test_lockrange.py (holes between 4.4 and 4.8 MHz and between 3.2 and 3.6 MHz),
       tests/test_lockmap.py, ``make lockmap``.
   * - 30
     - Every lock check reads only clk_out's rising edges, which the divide-by-two takes from one
       phase of the ring. At ss, 1.98 V, -20 C with high passives, a 4.4 MHz drive gave osc
       periods alternating 212.6 and 242.0 ns and a clk_out duty cycle of 47 %, and the run was
       judged locked.
     - medium
     - The lock-range search prints clk_out's duty cycle and the osc period alternation from its
       own runs at 3.6 and 4.4 MHz, and a two-run bench (``duty``) prints them at the four
       crossings where no search runs. Rows of the project's own hold the duty cycle to 45 to
       55 % at every corner and crossing. The orbit is reproduced at ss_cold_high_hv (periods
       213.1 and 241.4 ns, duty 53.3 %), and the lowest duty is 46.8 % at ss_cold_high.
     - clock_duty_low and clock_duty_high in signoff/incilock.toml, the crossing duty rows in
       signoff/crossings.toml, tests/test_duty.py.
   * - 31
     - The README and datasheet quoted the CI of an earlier commit, and every transient deck
       carried ``.option klu`` with a comment that it saves 9 %, while one 1 ns lock run took
       42.5 s with KLU and 28.6 s without on another machine.
     - medium
     - KLU was measured against Sparse deck by deck at tt. It stays in the three chain
       decks, where it gave the same clk_out edges and power in 0.79 of Sparse's CPU, and is gone
       from the lock-range, model, rectifier, switch, amplifier and core decks, where it took 0.96
       to 1.20 of Sparse's CPU. Every figure in the README and datasheet comes from the clean-clone CI of the
       commit that the README names, or from a make target that the figure names.
     - The run time and ledger in the README, doc/design_notes.rst (Solver options measured deck
       by deck).
   * - 32
     - The core draws 31.2 uW at tt from its own 1.62 to 1.98 V supply, while the rectifier
       delivers about 10 uW into its 100 kohm load at tt and far less at ss_cold, so the
       datasheet's battery-free tag and rectified supply implied an operating point that the
       power balance does not give.
     - medium
     - The datasheet gives the power balance at each corner, the core's power beside the DC
       power that the rectifier delivers into its load, and says that the core needs its own
       supply.
     - chain_equal (core_uw) and rect_ripple (load_uw) at every corner, the datasheet's
       operating conditions.
   * - 33
     - In a fresh clone with Debian's Python 3.13 first on the path, ``make demo`` stopped at
       once with "externally-managed-environment", because it installed the requirements into
       the Python that ran it, and with another Python it overwrote the committed
       doc/chain_tt.png.
     - medium
     - Both README commands make the project's own environment in build/venv and install into
       it, and the demo writes its plot to build/chain_tt.png. ``make plots`` remakes the
       committed plots.
     - The README's two commands, run in a fresh clone with the system's Python 3.13 first on the
       path: ``make demo`` in 4 min 7 s with the tracked files left alone, ``make check`` as part
       of the two-core CI run of commit ad14703.
   * - 34
     - The locked rows alone (13 searches and 10 chain runs) cost about 160 to 212 CPU minutes on
       the slower machine after every saving then named, and the rows planned next would add 50
       to 130 more, past what two cores finish in 120 minutes.
     - high
     - CI's budgets are 30 minutes on 8 cores, 180 CPU minutes and 100 minutes held to two
       cores. The README keeps CI's CPU as a ledger by bench, in units of one chain_equal run at
       tt on the same machine, so that a new row shows its cost. The clean-clone CI of commit 9744575 took 43 min 21 s
       on 8 cores and 300 CPU minutes, 82 units of the 218 s that chain_equal takes alone at tt
       on this machine, where eight runs at once take about 1.6 times their CPU alone. Held to
       two cores it took 115 min 50 s and 227 CPU minutes (commit ad14703). It is over its
       budgets and listed in signoff/pending (ci_time).
     - The README's run time and ledger, from the clean-clone CI and the two-core run.
   * - 35
     - At ss, 1.98 V, -20 C with high passives chain_backscatter gave 11 injection pulses in 32
       reference periods, and at ss_cold with 75 uW in total chain_equal gave none, so the front
       end failed at a corner that the specification's ranges allow and had 1.5 dB of margin on
       the reader's power at ss_cold. The cause is the tank's detuning at the MIM corners (vdc
       1.0 V at tt, 0.17 V at ss_cold, 0.05 V at ss with high MIM).
     - high
     - The amplifier's floor falls from 6 mV to 0.6 mV at the band-pass output (two stages, see
       row 37), and chain_backscatter locks at ss, 1.98 V, -20 C with high passives with 1.43 mV
       in the switched cycles. The rectifier's devices are now 24/0.25 and 48/0.35 um with 3.2 pF
       coupling capacitors, so vdc holds 0.60 V or more at every corner and crossing, and
       chain_backscatter locks at ss, 1.62 V and 1.98 V, -20 C with high passives with 30.1 and
       18.7 mV in the switched cycles. The switch (0.7/0.15 um) gives 2.77 dB at ff, 80 C, 1.62 V
       with high passives, open in signoff/pending with three recorded attempts.
     - vdc_level, crossing_lock_backscatter at ss_cold_high_hv, crossing_backscatter_depth, the
       lock rows at every corner, ``make crossings``, ``make min-power``.
   * - 36
     - A lower loaded Q does not buy margin. With the source matched at tt the tank's squared
       voltage goes as Q_L/(1 + (Q_L delta)^2), which peaks near Q_L = 1/delta (about 18), and a
       Q_L of 5 would cost about 5 dB at tt and the ripple_peak row.
     - medium
     - Q_L stays near 1/delta and the margin comes from the amplifier. The detuned tank sits on a
       slope so steep that the trapezoidal rule's own shift of the resonance, 0.53 % at the chain
       decks' 0.1 ns step, moved rect_ripple's switched-cycle output from 8.5 to 12.7 mV at
       ss_cold and its ripple 18 % down at ff_hot, so the front end's margins are judged in
       rect_ripple and backscatter_depth at 20 ps. vdc is printed by rect_ripple at every corner,
       and held by a row once a design reaches 0.5 V.
     - rect_ripple at every corner, ``make crossings``, doc/design_notes.rst (Coarser steps in the
       front-end benches).
   * - 37
     - A floor of 0.5 to 1 mV sits near the noise. A .noise run of the single-stage amplifier at
       tt gave about 0.2 mV rms referred to the band-pass output over 2.5 to 15 MHz, transients
       carry no device noise, and the squaring replica's offset was estimated at 0.35 mV.
     - high
     - A weak-inversion first stage on its own resistor-fed rail and a second gain stage give
       51.6 to 74.6 uV rms over the corners and crossings. amp_floor's drive of 0.6 mV is held at
       8 times that or more (8.05 at the worst crossing), amp_floor keeps its 16 edges in five
       mismatch samples at ss_cold (an offset of up to 0.36 mV, estimated from the duty cycle in a
       scratch copy of the bench), ``make
       min-power`` marks a lock under 8 times the noise as noise-limited, and the model adds the
       amplifier's edge jitter to the phase-noise estimate.
     - amp_noise_margin and crossing_amp_noise_margin, amp_floor_edges_mismatch and
       amp_floor_rise_mismatch, amp_loop and amp_startup per stage, phase_noise.
   * - 38
     - The amplifier had more gain at 2 MHz than at 4 MHz, and the switch changed state at the
       envelope's nulls, so with the switch running alternate IM2 cycles differed about tenfold at
       3 dB under the specified power. At ss_cold the small cycle (1.3 mV) rode on a 10 mV step
       at 2 MHz, and chain_backscatter gave 16 pulses in 32 periods at 106 and 75 uW.
     - high
     - The divider's switch latch passes clk_out's state when stage 2's output rises, one stage
       delay before osc falls, so the switch changes state near the envelope's crest and each IM2
       cycle sees it for about half its conduction. At 75 uW the cycles at ss_cold are 15.0 and
       12.6 mV, and the chain locks with the switch running at tt, ss_cold, ff_hot and ff_hot_lv.
       A narrower amplifier band, which would also cut the 2 MHz step, broke lock with the switch
       at the slow crossings (row 39), so the amplifier keeps its band. The crossings miss at
       75 uW with the switch running (open in signoff/pending). With the cycles alike the switch is
       0.77 um wide and gives 3.15 dB at ff, 80 C, 1.62 V with high passives.
     - amp_edges_switched, lock_backscatter, crossing_lock_backscatter, crossing_backscatter_depth,
       ``make min-power``, doc/design_notes.rst (Switch retimed to the envelope's crest).
   * - 39
     - amp_noise integrated the noise from 2.5 to 15 MHz, a band that the amplifier does not have.
       Over 0.1 to 100 MHz amp_floor's 0.6 mV drive was 6.82 to 7.96 times the noise, against 8.
     - high
     - amp_noise integrates 0.1 to 100 MHz. A capacitor on stage 1's output and a smaller
       interstage capacitor narrowed the band to a ratio of 9.1 or more everywhere, but broke lock
       with the switch running at the slow crossings with high passives, so stage 1's bias was
       changed instead: 8.10 or more at tt, ss_cold and ff_hot, 7.26 to 7.80 at the three fast,
       hot crossings (open in signoff/pending, with the records).
     - amp_noise_margin and crossing_amp_noise_margin.
   * - 40
     - The chain decks' 0.1 ns step lowers the tank's resonance by 0.54 %, toward the tones where
       the MIM is low, so the chain ran on a front end up to 13 % stronger in vdc at ss_cold than
       the circuit.
     - medium
     - The reader link scales its coils by (x/tan x)^2 for the deck's step. rect_ripple at 0.1 ns
       with it lands within 2.6 % of 20 ps, on the low side, at tt, ss_cold and ff_hot, and now
       runs at 0.1 ns. backscatter_depth keeps 20 ps.
     - Every chain row, rect_ripple, doc/design_notes.rst (Chain step and the tank).
   * - 41
     - No row saw the amplifier lose a switched cycle, and crossing_lock_backscatter's reason
       named a pending entry that did not exist.
     - medium
     - rect_ripple counts the amplifier's output edges in 16 IM2 cycles with the switch running
       and the pulse generator as load, and a row holds 16. The reason text is corrected.
     - amp_edges_switched.
   * - 42
     - The rectifier's n-wells, isolated p-wells and deep n-well were missing from its loads, and
       ripple_share had less margin than they take.
     - medium
     - Their junctions are estimated capacitors in the cell, the deep n-well tied to s3 so that it
       does not load vdc. The ripple share fell from 42.5 % to 39.9 % at tt, and the band-pass's
       low-pass at 22.5 kohm and 0.47 pF gives 43.8 %.
     - ripple_share, vdc_time_constant; held on the extracted rectifier once it is drawn.
   * - 43
     - The resonant capacitor's comment gave 4.10 pF of plates, while the kit's formula gives
       4.26 pF.
     - low
     - The comment gives the kit's 4.26 pF and the loaded figure, 3.13 kohm in parallel with
       4.592 pF at 406 MHz from ``python3 -m incilock.link``.
     - The link run.
