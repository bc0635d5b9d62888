incilock datasheet
==================

incilock is a crystal-less 2 MHz clock for a battery-free tag on SKY130. The reader powers the tag
with two carriers, 404 MHz and 408 MHz. The tag's rectifier is nonlinear, so its output vdc carries
the carriers' 4 MHz difference (the second-order intermodulation, or IM2, tone) as a ripple on the
harvested supply. incilock filters that ripple, squares it, turns each rising edge into a short
current pulse and injection-locks a three-stage current-starved ring oscillator to it. A
divide-by-two gives clk_out at 2 MHz, which also drives the backscatter switch, so the uplink runs
on the reader's own frequency with no crystal and no trim. An optional logic divider
(incilock_clkdiv) makes a second, slower clock from clk_out.

The technique comes from Z. Chang et al., "A Crystal-Less Clock Generation Technique for
Battery-Free Wireless Systems", IEEE Transactions on Circuits and Systems I, vol. 69, no. 12,
2022, which built it in 65 nm CMOS.

Design
------

.. code-block:: text

   reader 404 + 408 MHz, 50 ohm
        |
      link --> coil (33.5 nH, Q 18.5) --+--> rectifier --vdc--> band-pass --> amplifier --sq--+
                                        |                  |                                  |
                                        +-- backscatter    +--> load (100 kohm, 1 pF)         |
                                            switch <--bs_drive--+                             |
                                                                |                             v
                         ibias --> bias --vbn, vbp--> ring <--pulse-- pulse generator <-------+
                                                        |
                                                       osc --> divider --> clk_out
                                                                   |
                                                                   +--> bs_drive (when bs_en)

The blocks are hand-written SPICE subcircuits in cells/, each device sized with a short reason
beside it.

Rectifier
   Four cross-coupled differential-drive stages of low-threshold devices (24/0.25 um NMOS,
   48/0.35 um PMOS, 3.2 pF coupling capacitors), resonated with the coil by a MIM capacitor. The
   devices are wide so that the rectifier conducts from a small swing and stays clear of its
   turn-on when the MIM corner detunes the tank. The NMOS of stages 2 to 4 sit in isolated
   p-wells in a deep n-well tied to s3, whose junctions are estimated loads in the schematic. At
   150 uW of total reader power it gives vdc of 1.74 V at tt with a 4 MHz ripple of about
   340 mV, and at least 0.60 V at every corner and crossing.
Band-pass
   A passive RC low-pass at 15 MHz (22.5 kohm, 0.47 pF) and high-pass at 2.5 MHz pass the 4 MHz
   ripple and reject the carriers and the slow vdc drift. The low-pass capacitor is small so that
   vdc's own capacitance stays low and vdc droops in every envelope null.
Amplifier
   Two AC-coupled self-biased inverter stages, a squaring replica of the second stage and two
   output inverters. Stage 1 runs in weak inversion from its own rail, fed through 280 kohm from
   vdd so that its current follows the resistor and not the thresholds, and sets the noise
   (71 uV rms over 0.1 to 100 MHz at tt, referred to the band-pass output). Stage 2 gives the
   gain, 28 to 87 times from the band-pass output at 4 MHz over the corners. The amplifier squares
   0.6 mV at the band-pass output into rail-to-rail edges under 2 ns, at least 8 times its noise at
   tt, ss_cold and ff_hot, from 5.8 uA at tt.
Bias
   An NMOS and a PMOS reference of the ring's unit current source (1 uA from ibias).
Pulse generator
   Three delay cells built as ring stages scaled to three unit currents, and a NAND. Each rising
   edge of the squared tone gives one pulse about one stage delay T0 wide (0.92 to 1.04 T0 over
   corners and crossings), so the pulse width tracks the ring over process and temperature.
Ring
   Three current-starved stages with 1 uA sources, a MIM capacitor each and a two-diode clamp, so
   the swing that sets the delay is two gate-source voltages and not vdd. A detector and an
   inverter square each stage's ramp. An NMOS with a 110 kohm source resistor R_S injects each
   pulse into stage 2 (about 10 uA). A minimum inverter gives stage 2's output, inverted, to the
   divider as early.
Divider
   A six-NAND edge-triggered flip-flop divides osc by two into clk_out. A NOR latch passes
   clk_out's state when stage 2's output rises, one stage delay before osc falls, and an AND gate
   with a driver gives bs_drive from it while bs_en is high. bs_drive therefore lags clk_out by
   about 88 ns, and the switch changes state near the crest of the IM2 envelope, where each IM2
   cycle sees it closed for about half its conduction and the cycles charge vdc alike.

The bias, pulse generator, ring and divider are drawn (layout/core.py, kit device generators
through Magic) and every figure of the core comes from the netlist extracted from their layout.
The rectifier, backscatter switch, band-pass and amplifier are schematics with estimated wire
loads.

Changes from the 65 nm design
-----------------------------

The 65 nm design ran its clock generator from the rectified vdc of 1 V to 1.6 V, injected through
a 50 kohm R_S with a 65 ns pulse, and drew 6.8 uW. On SKY130 three things changed.

* The thresholds are higher than in 65 nm, so a current-starved stage and the amplifier have little
  headroom at 1 V. The core runs from a 1.8 V supply (vdd, 1.62 V to 1.98 V), and the rectifier and
  the amplifier's PMOS use the kit's low-threshold devices.
* With a full 1.8 V swing the ring's frequency would follow vdd. Each stage is clamped to two
  gate-source voltages, which rise where the MIM capacitor falls, so f0 stays within
  3.11 to 4.53 MHz over every corner and crossing.
* A pulse generator whose delay cells copy the ring's stage keeps the pulse near T0 at every
  corner, which the lock range depends on.

The cost is power and margin. The core draws 31.2 uW at tt against 6.8 uW, and the lock window of
about 0.72 to 1.57 f0 must hold 3.6 to 4.4 MHz at both ends of the f0 spread, which leaves 9 % at
the low edge at the worst crossing (3.28 MHz against 3.6 MHz, lockrange at ff_hot_low_lv).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 9 25 52

   * - Port
     - Direction
     - Level
     - Use
   * - rf_p, rf_n
     - in
     - up to about 1 V peak, differential
     - Coil terminals (33.5 nH, Q 18.5)
   * - vdc
     - out
     - about 1.0 V at tt
     - Rectified supply. Keep its load within 100 kohm and 1 pF, because the 4 MHz ripple that
       the clock locks to exists only while vdc recharges on every IM2 cycle. A regulator's
       storage capacitor must sit behind an isolating element.
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
     - Core supply
   * - ibias
     - in
     - 1 uA into the pin
     - Reference current
   * - bs_en
     - in
     - CMOS
     - Lets clk_out drive the backscatter switch
   * - clk_out
     - out
     - CMOS, 2 MHz, up to 100 fF
     - Tag clock

The clock divider logic, incilock_clkdiv (rtl/incilock_clkdiv.sv), has these ports.

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 68

   * - Port
     - Direction
     - Width
     - Use
   * - clk
     - in
     - 1
     - clk_out of the analog core, 2 MHz
   * - rst_n
     - in
     - 1
     - Active low. It is asserted asynchronously and released through a two-flop synchroniser.
   * - sel
     - in
     - 3
     - Codes 0 to 7 give N = 2, 4, 8, 16, 32, 64, 96, 128 (96 gives the 20.83 kHz sample
       clock). sel is taken where clk_div rises, so a new ratio starts with a whole period and
       no short pulse appears. sel must be synchronous to clk.
   * - clk_div
     - out
     - 1
     - clk divided by N with a 50 % duty cycle. It is low in reset and first rises on the third
       rising edge of clk after rst_n is released.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Reader
     - Two tones, 404 MHz and 408 MHz, 150 uW in total available from 50 ohm, equal or up to
       6 dB apart
   * - Core supply vdd
     - 1.62 V to 1.98 V
   * - Temperature
     - -20 C to 80 C
   * - Process
     - tt, ss and ff, with the resistors and MIM capacitors at their own extremes
   * - ibias
     - 1 uA
   * - clk_out load
     - up to 100 fF

Lock means 16 rising edges of clk_out from 8 us to 16 us after the supply ramp, with no cycle
slip against the reader's tone difference. The corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -20 C, low resistors and MIM) and ff_hot (ff, 1.98 V, 80 C, high resistors and MIM), with
five crossings outside them (signoff/crossings.toml).

Power balance
~~~~~~~~~~~~~

The core must have its own supply. At 150 uW of reader power the rectifier delivers less DC
power into its 100 kohm load than the amplifier, pulse generator, ring and divider draw from vdd,
at every corner, so vdc cannot run the core. vdc is the tag's harvested supply for a regulator
elsewhere. The core's figures come from the CI run named under Results, and the rectifier's from
rect_ripple runs of commit 0de935e.

.. list-table::
   :header-rows: 1
   :widths: 16 28 32 24

   * - Corner
     - Core power from vdd (chain_equal, extracted core)
     - DC power into 100 kohm (rect_ripple, schematic)
     - vdc (rect_ripple)
   * - tt
     - 31.2 uW
     - 30.9 uW
     - 1.74 V
   * - ss_cold
     - 22.4 uW
     - 6.97 uW
     - 0.82 V
   * - ff_hot
     - 46.2 uW
     - 6.31 uW
     - 0.78 V

Results
-------

Each figure is the worst over the corners named, from ``.ci/run`` in a clean clone of commit
9744575, unless the Run column names a make target. The amplifier's rows and the band-pass
output come from the clean-clone CI of commit bfd21cb, which brought the two-stage amplifier and
did not end green (README, Run time); the other rows were not updated from it. The Kind column says whether it comes from
the model, the schematic or the extracted layout.

The lock-range search steps outwards from 4 MHz in 40 kHz steps to 3.6 and 4.4 MHz, and at tt,
ss_cold and ff_hot on to the stretch rows' 3.2 and 4.8 MHz in steps of at most 2 %. Beyond those it
jumps to the edge that the measured f0 predicts and bisects it to 10 kHz, so a printed edge under
3.2 MHz or over 4.8 MHz is the edge of the lock region next to the prediction, and the span
between was not stepped in CI. The mismatch samples and the crossing stop their steps at 3.6 and
4.4 MHz, because they hold no stretch row. ``make lockmap`` steps the whole span at the three
corners.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Worst
     - Where
     - Limit
     - Run
     - Kind
   * - Lock with equal tones, tones 6 dB apart, switch running (slips from 8 to 16 us)
     - 0
     - every corner
     - 0
     - chain_equal, chain_unequal, chain_backscatter
     - extracted core, schematic front end
   * - Power of amplifier, pulse generator, ring, divider and ibias
     - 31.2 uW
     - tt
     - at most 40 uW
     - chain_equal
     - extracted core, schematic amplifier
   * - Lock range, square-wave drive
     - 2.76 to 5.67 MHz
     - ss_cold, ff_hot
     - 3.6 to 4.4 MHz
     - lockrange
     - extracted
   * - Lock range, 5 mismatch samples at ss_cold and at ff_hot
     - 2.88 to 5.69 MHz
     - ss_cold, ff_hot
     - 3.6 to 4.4 MHz
     - lockrange
     - extracted
   * - Lock range at the five crossings
     - 2.24 to 3.28 and 4.87 to 7.11 MHz
     - ss_cold_high_hv, ff_hot_low_lv
     - 3.6 to 4.4 MHz
     - make crossing-lockrange
     - extracted
   * - Lock range, 5 mismatch samples at ff_hot_low_lv
     - 3.250 to 3.427 and 7.134 to 7.441 MHz
     - ff_hot_low_lv
     - 3.6 to 4.4 MHz
     - make crossing-mismatch
     - extracted
   * - Holes in the lock map, 2 % steps from below the low edge to above the high edge
     - none
     - tt, ss_cold, ff_hot
     - none
     - make lockmap
     - extracted
   * - clk_out duty cycle at 3.6 and 4.4 MHz
     - 49.9 to 50.4 %
     - tt, ss_cold
     - 45 to 55 %
     - lockrange
     - extracted
   * - The same at the five crossings
     - 46.8 to 50.5 %
     - ss_cold_high, ff_hot_low_lv
     - 45 to 55 %
     - duty, lockrange
     - extracted
   * - Model's edges against the transistor edges, share of the width
     - 0.9 % and 4.2 %
     - tt
     - at most 10 %
     - model
     - model against extracted
   * - Model's window
     - 2.67 to 5.73 MHz
     - tt
     - 3.6 to 4.4 MHz
     - phase_response
     - model
   * - Lock time at 4 MHz, from half a cycle off
     - 1.25 us
     - tt
     - none
     - model
     - model
   * - Period jitter of the free-running ring
     - 240 ps
     - tt
     - none
     - model
     - model estimate from .noise
   * - clk_out phase noise at 10 kHz, locked
     - -104.4 dBc/Hz
     - tt
     - stretch, at most -90 dBc/Hz
     - model
     - model estimate from .noise
   * - Free-running ring frequency
     - 3.73 MHz
     - tt
     - 3.6 to 3.9 MHz
     - ring_free
     - extracted
   * - Free-running ring frequency over corners and crossings
     - 3.11 to 4.53 MHz
     - ss_cold_high_hv, ff_hot_low_lv
     - 2.8 to 5.0 MHz
     - ring_free
     - extracted
   * - Pulse width over stage delay T0, corners and crossings
     - 0.92 to 1.04
     - ff_hot_lv, ss_cold
     - 0.8 to 1.25
     - pulse_width
     - extracted
   * - Bias reference leg current
     - 0.979 uA
     - ss_cold
     - 0.9 to 1.1 uA
     - bias_mirror
     - extracted
   * - osc edges per clk_out edge and per switch-drive edge
     - 2
     - every corner
     - 2
     - divider_ratio
     - extracted
   * - DRC errors (KLayout deck and Magic), LVS
     - 0, match
     - four drawn cells
     - 0, match
     - signoff/core.toml
     - layout
   * - Amplifier bias loop phase margin, each stage
     - 74.5 deg
     - ff_hot
     - at least 60 deg
     - amp_loop
     - schematic
   * - Amplifier settling from the supply ramp, each stage
     - 2.96 us
     - ff_hot
     - at most 4 us
     - amp_startup
     - schematic
   * - Amplifier edges from 0.6 mV at the band-pass output, and in 5 mismatch samples
     - 16 of 16, rise 1.45 ns (1.66 ns in the samples)
     - ss_cold
     - 16, at most 2 ns
     - amp_floor
     - schematic, extracted load
   * - amp_floor's drive over the noise from 2.5 to 15 MHz at the band-pass output
     - 9.08 (8.05 at ff_hot_low_lv)
     - ss_cold
     - at least 8
     - amp_noise
     - schematic
   * - Amplifier supply current
     - 5.51 uA
     - tt
     - at most 6 uA
     - amp_floor
     - schematic
   * - Band-pass output in switched backscatter cycles
     - 9.19 mV
     - ss_cold
     - at least 6 mV
     - rect_ripple
     - schematic
   * - 4 MHz ripple on vdc, switch open
     - 212 mV (45 % of vdc)
     - tt
     - at least 200 mV and 40 %
     - rect_ripple
     - schematic
   * - vdc time constant with 100 kohm and 1 pF
     - 0.21 us
     - ss_cold
     - at most 0.45 us
     - rect_ripple
     - schematic
   * - Backscatter depth, switch held
     - 3.10 dB
     - ff_hot
     - at least 3.0 dB
     - backscatter_depth
     - schematic
   * - Lowest total reader power that locks
     - 106 uW
     - ss_cold
     - 150 uW given
     - make min-power
     - extracted core, schematic front end
   * - Divider logic: bench failures, unknowns after reset
     - 0, 0
     - Icarus
     - 0
     - clkdiv_sim
     - RTL
   * - Divider logic: worst setup and hold slack
     - 396.3 ns, 0.11 ns
     - slow and fast corners
     - at least 0
     - clkdiv_flow
     - routed layout
   * - Divider logic: violations after detailed routing
     - 0
     - sky130hd
     - 0
     - clkdiv_flow
     - routed layout

The injection model
-------------------

incilock/model.py is a phase-domain map of the ring. One pulse that arrives at phase phi of the
ring's cycle shifts the ring by Delta(phi) cycles. With pulses every T_inj = 1/f_inj, the phase of
the next arrival is

.. math::

   \phi_{n+1} = \phi_n + \Delta(\phi_n) + f_0 / f_{inj} - 1 .

Whole cycles stay in Delta, so only a 1:1 lock counts. The model iterates this map from eight
start phases over the lock definition's window, 8 us of settling and 8 us judged, and calls a
frequency locked when no start slips a cycle. Walking out from f0 in steps of 1 % of f0 and
bisecting to 1 kHz gives the edges.

The model bench (``model``, incilock/model_bench.py) measures the inputs on the extracted core at
tt. It drives the core as the lock-range bench does, with the amplifier's swing, edges and output
resistance, and sends one pulse at 16 arrival phases after a reference osc edge. The shift is read
from the 4th and 6th osc edges after that reference, counted from before the pulse, and a phase
whose two readings differ by more than 0.01 cycle is left out. The jump is then bisected to 1 ns,
which refines the minimum just before it and the maximum just after it.

.. image:: phase_response.png
   :alt: Shift against arrival phase on the extracted core at tt, with the model's map

The pulse resets stage 2 at any arrival phase, so the shift falls with a slope near -1 across most
of the cycle and jumps by one cycle where stage 3 trips. Right after the jump the fall is steeper
than -2, where no fixed point is stable. The ring then alternates between two arrival phases with
no slip, which both the model and the edge counter count as lock.

The same bench then searches the transistor edges on the same core from the model's edges, in
40 kHz steps bisected to 10 kHz, and holds each edge to a lock from both start phases. A second
bench, ``phase_response``, measures the same phase response and prints the model's window alone,
without the noise run and the transistor search. The rows that hold the model's window to 3.6
and 4.4 MHz read it, so the planted weak-injection fault reruns only that bench.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure at tt (model bench, CI run of commit 9744575)
     - Value
     - Kind and run
   * - Free-running ring f0, stage delay T0
     - 3.722 MHz, 44.8 ns
     - extracted core, model bench
   * - Model's lock-range edges
     - 2.673 to 5.728 MHz
     - model, from the extracted core's phase response
   * - Transistor edges searched from them
     - 2.700 to 5.860 MHz
     - extracted core, model bench
   * - Distance of the model's edges, share of the transistor width
     - 0.9 % and 4.2 %
     - model against extracted core (limit 10 %)
   * - Lock time at 4 MHz from half a cycle off the locked phase
     - 1.25 us
     - model
   * - Period jitter of the free-running ring
     - 240 ps
     - model estimate from .noise
   * - clk_out phase noise at 10 kHz, locked
     - -104.4 dBc/Hz
     - model estimate from .noise (stretch row -90 dBc/Hz)

The lock-range search of the ``lockrange`` bench covers the interior of the window, so the model
bench only bisects the two edges.

Noise estimate
~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise
is an estimate. The bench runs .noise (Sparse, not KLU) on the bias cell with replicas of every
device that its vbp and vbn lines drive. The six current sources of the ring's three stages are
held at the centre of the stage node's swing (0.73 V at tt), and the output is the sum of their
drain currents. The estimate rests on these assumptions.

* Each of the six ramps of a ring period lasts C dV / I, so a current error i changes the period
  by -i / (6 I) of itself, and S_y(f) = S_i,sum(f) / (6 I)^2. This holds for offsets well below
  f0.
* The bias lines' own noise moves all sources together and is included. The detector, the
  switches, the pulse generator and the reader's tone are taken as noiseless, and so is the
  rectifier apart from its 10 kohm stand-in.
* Locked, the map filters the ring's phase increments by
  abs(1 - z^-1)^2 / abs(1 - lambda z^-1)^2 with z = exp(j 2 pi f / f_inj), where lambda is one
  plus the slope of Delta at the locked phase. clk_out is 6 dB below the ring.
* The period jitter is sqrt(S_y T / 2) with S_y read at 1 MHz, where the spectrum is close to
  white.
* The amplifier's noise (a .noise run of the band-pass and amplifier through 10 kohm, integrated
  over 2.5 to 15 MHz at the node that feeds the squaring replica and referred to the band-pass
  output) moves each injection pulse by sigma_t = v_n / (2 pi f A), where A is the band-pass
  amplitude from a 3 us run of the front end at 150 uW with the switch open. The pulses are
  taken as independent, so the injection carries white phase noise of 2 (2 pi f sigma_t)^2 / f
  in rad^2/Hz, which the locked ring follows through (1 - lambda)^2 / abs(1 - lambda z^-1)^2.
  It adds to the ring's own noise in power.

.. image:: phase_noise.png
   :alt: Estimated phase noise of clk_out, free-running and locked

Clock divider logic
-------------------

incilock_clkdiv holds a two-flop reset synchroniser, the ratio in force, a 6-bit down-counter of
half periods and the output flop. Its bench (``clkdiv_sim``, benches/clkdiv_tb.sv in Icarus)
checks every ratio, every change from one ratio to another, changes on both sides of the terminal
count and 300 changes at fixed-seed random times against a reference model, and checks each high
and low time against the ratio in force. A reset test asserts rst_n at odd times and counts any
unknown output. flow/run.py takes the logic through the kit's stock OpenROAD flow on sky130hd at
the 2 MHz clock, with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a
5 % derate, and times each corner alone after routing.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Run
   * - Bench failures, unknown outputs after reset
     - 0, 0
     - clkdiv_sim (Icarus)
   * - Worst setup slack, slow and fast corners, 5 % derate
     - 396.3 ns
     - clkdiv_flow (routed, OpenSTA)
   * - Worst hold slack
     - 0.11 ns (fast corner)
     - clkdiv_flow
   * - Violations after detailed routing
     - 0
     - clkdiv_flow
   * - Cells and area
     - 57 logic cells and 15 taps, 700.7 um2 on a 46 um by 46 um die
     - clkdiv_flow

The setup slack is set by the input and output budgets of the constraints (20 % of the period on
each port), not by the logic, whose register-to-register paths have about 498 ns of slack. The
routed design has one parasitic extraction at nominal RC.

Known limits
------------

* vdc depends on the MIM corner, because the corner detunes the coil's tank by about 5.5 % while
  the link keeps its tt match. vdc is 1.74 V at tt, 0.82 V at ss_cold, 0.78 V at ff_hot and
  0.60 V at the slow crossings with high passives (rect_ripple, schematic, commit 0de935e).
* The backscatter depth spreads over the corners, from 3.46 dB at ff_hot to 8.7 dB at ss,
  1.98 V, -20 C with high passives, because the slow rectifier converts more steeply and the
  switch's gate drive is strongest there. At ff, 80 C, 1.62 V with high passives it is 2.77 dB
  against 3 dB. A wider switch that reaches 3 dB there gives 12 dB at the slow corner, where the
  switched IM2 cycles fall so far under the others that the amplifier misses them.
* At the slow, cold crossings with high passives, a 4.4 MHz drive makes the ring alternate its
  periods (by 27 to 32 ns, ``duty`` bench), which the divider turns into a clk_out duty cycle of
  46.8 to 47.2 %, while clk_out's rising edges stay on the grid. Which half of clk_out gets the
  short period depends on the divider's state when the orbit settles, so a run with another
  solver gave the mirror figure, 53.3 %.
* Sensitivity. ``make min-power`` (extracted core, schematic front end) starts 3 dB under the
  specified 150 uW, steps down 3 dB at a time and bisects to 1 dB, with equal tones
  (chain_equal) and with the switch running (chain_backscatter). It has not been run with the
  wide rectifier yet. For the narrow rectifier (commit bfd21cb) it was run at
  tt, ss_cold, ff_hot and ss_cold_high_hv and stopped after its first level, 75.2 uW
  (-11.2 dBm), so the lowest locking powers are not found yet and the other four crossings were
  not run. The band-pass amplitude is the smallest half peak-to-peak over the window's IM2
  cycles (the switched cycles with the switch running), and the noise floor is 8 times the
  amplifier's noise from amp_noise at the same corner.

  .. list-table::
     :header-rows: 1
     :widths: 18 18 30 17 17

     * - Corner
       - Drive
       - At 75.2 uW (-11.2 dBm)
       - Band-pass amplitude
       - Noise floor
     * - tt
       - equal tones
       - locks
       - 29.86 mV
       - 0.50 mV
     * - tt
       - switch running
       - misses (15 of 32 periods without a pulse)
       -
       - 0.50 mV
     * - ss_cold
       - equal tones
       - locks
       - 0.91 mV
       - 0.53 mV
     * - ss_cold
       - switch running
       - misses (14 of 32 periods without a pulse)
       -
       - 0.53 mV
     * - ff_hot
       - equal tones
       - locks
       - 4.20 mV
       - 0.50 mV
     * - ff_hot
       - switch running
       - locks
       - 1.97 mV
       - 0.50 mV
     * - ss_cold_high_hv
       - equal tones
       - locks, noise-limited
       - 0.10 mV
       - 0.41 mV
     * - ss_cold_high_hv
       - switch running
       - misses (the switch gate slipped once against clk_out)
       -
       - 0.41 mV

  With equal tones the chain locks 3 dB under the specified power at the four corners run, one
  of them under the noise floor. With the switch running it misses at tt, ss_cold and
  ss_cold_high_hv, so the 3 dB margin holds only at ff_hot. At 150 uW the same bench locks at
  tt, ss_cold and ff_hot with 12.9 mV or more in the switched cycles, and at ss_cold_high_hv. The chain decks' 0.1 ns step shifts
  the tank's resonance by 0.53 %, which moves the rectifier's output by tens of percent at the
  MIM corners (design notes, Coarser steps in the front-end benches), so these figures carry that
  error as well.
* The ring's three unit sources are drawn in one row as dummy, 1, 2, 3, dummy, not as a true
  common centroid, so a linear gradient cancels in f0 to first order but not stage by stage.
* sel of the clock divider must be synchronous to clk.
* The phase noise and jitter are estimates from .noise with the assumptions listed above, not a
  periodic noise analysis.

Plots and how to make them
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plot
     - Made by
   * - chain_tt.png
     - ``make plots`` after ``make check`` (chain_equal at tt, extracted core). ``make demo``
       writes the same plot to build/chain_tt.png.
   * - lockrange.png
     - ``make plots`` after ``make check`` and ``make crossing-lockrange``
   * - phase_response.png, phase_noise.png
     - ``make plots`` after ``make check`` (the model bench's run at tt)
   * - layout.png
     - ``make layout-png``

.. image:: chain_tt.png
   :alt: clk_out and the injection pulses at tt, and each clk_out edge against the 2 MHz grid

.. image:: lockrange.png
   :alt: Lock range at every corner, mismatch sample and crossing against 3.6 to 4.4 MHz

.. image:: layout.png
   :alt: Layout of the bias, pulse generator, ring and divider
