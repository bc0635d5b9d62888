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
   150 uW of total reader power it gives vdc of 1.72 V at tt, whose 4 MHz component has an
   amplitude of 367 mV, and at least 0.58 V at every corner and crossing.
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
  3.06 to 4.43 MHz over every corner and crossing.
* A pulse generator whose delay cells copy the ring's stage keeps the pulse near T0 at every
  corner, which the lock range depends on.

The cost is power and margin. The core draws 33.4 uW at tt against 6.8 uW, and the lock window of
about 0.72 to 1.57 f0 must hold 3.6 to 4.4 MHz at both ends of the f0 spread, which leaves 10 % at
the low edge at the worst crossing (3.23 MHz against 3.6 MHz, lockrange at ff_hot_low_lv).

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
     - 1.72 V at tt, at least 0.58 V at every corner and crossing (100 kohm and 1 pF)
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
elsewhere. The figures come from the CI run named under Results. The core's power, here and under
Results, and the amplifier's current are drawn with the reader's tones present. Without an IM2
tone, as whenever the reader pauses, the squaring replica rests at its trip point, the first
output inverter conducts through both its devices, and the amplifier draws 9.54 uA at tt
(amp_floor with its drive set to 1 nV in a copy of the deck, schematic, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 16 28 32 24

   * - Corner
     - Core power from vdd (chain_equal, extracted core)
     - DC power into 100 kohm (rect_ripple, schematic)
     - vdc (rect_ripple)
   * - tt
     - 33.4 uW
     - 30.4 uW
     - 1.72 V
   * - ss_cold
     - 24.8 uW
     - 6.60 uW
     - 0.79 V
   * - ff_hot
     - 43.8 uW
     - 6.16 uW
     - 0.77 V

Results
-------

Each figure is the worst over the corners named, from ``.ci/run`` in a clean clone of commit
80abbd2, unless the Run column names a make target or another run. The rows marked commit 9744575
come from runs of the core before the switch latch's inverter was added to the ring (f0 3.73
against 3.66 MHz at tt) and were not rerun. The Kind column says whether a figure comes from the
model, the schematic or the extracted layout.

The lock-range search steps outwards from 4 MHz in 40 kHz steps to 3.6 and 4.4 MHz, and at tt,
ss_cold and ff_hot on to the stretch rows' 3.2 and 4.8 MHz in steps of at most 2 %. Beyond those it
jumps to the edge that the measured f0 predicts and bisects it to 40 kHz, so a printed edge under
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
     - every corner, and ss_cold_high_hv with the switch
     - 0
     - chain_equal, chain_unequal, chain_backscatter
     - extracted core, schematic front end
   * - Power of amplifier, pulse generator, ring, divider and ibias
     - 33.4 uW
     - tt
     - at most 40 uW
     - chain_equal
     - extracted core, schematic amplifier
   * - Lock range, square-wave drive
     - 2.72 to 5.56 MHz
     - ss_cold, ff_hot
     - 3.6 to 4.4 MHz
     - lockrange
     - extracted
   * - Lock range, 5 mismatch samples at ss_cold and at ff_hot
     - 2.85 to 5.55 MHz
     - ss_cold, ff_hot
     - 3.6 to 4.4 MHz
     - lockrange
     - extracted
   * - Lock range at the crossing with the least margin
     - 3.23 to 6.95 MHz
     - ff_hot_low_lv
     - 3.6 to 4.4 MHz
     - lockrange
     - extracted
   * - Lock range at the five crossings (commit 9744575)
     - 2.24 to 3.28 and 4.87 to 7.11 MHz
     - ss_cold_high_hv, ff_hot_low_lv
     - 3.6 to 4.4 MHz
     - make crossing-lockrange
     - extracted
   * - Lock range, 5 mismatch samples at ff_hot_low_lv (commit 9744575)
     - 3.250 to 3.427 and 7.134 to 7.441 MHz
     - ff_hot_low_lv
     - 3.6 to 4.4 MHz
     - make crossing-mismatch
     - extracted
   * - Holes in the lock map, 2 % steps from below the low edge to above the high edge (commit 9744575)
     - none
     - tt, ss_cold, ff_hot
     - none
     - make lockmap
     - extracted
   * - clk_out duty cycle at 3.6 and 4.4 MHz
     - 49.9 to 50.6 %
     - ss_cold, tt
     - 45 to 55 %
     - lockrange
     - extracted
   * - The same at the five crossings
     - 50.2 to 52.9 %
     - ff_hot_low, ss_cold_high
     - 45 to 55 %
     - duty, lockrange
     - extracted
   * - Model's edges against the transistor edges, share of the width
     - 0.96 % and 5.86 %
     - tt
     - at most 10 %
     - model
     - model against extracted
   * - Model's window
     - 2.64 to 5.57 MHz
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
     - 242 ps
     - tt
     - none
     - model
     - model estimate from .noise
   * - clk_out phase noise at 10 kHz, locked
     - -105.3 dBc/Hz
     - tt
     - stretch, at most -90 dBc/Hz
     - model
     - model estimate from .noise
   * - Free-running ring frequency
     - 3.66 MHz
     - tt
     - 3.6 to 3.9 MHz
     - ring_free
     - extracted
   * - Free-running ring frequency over corners and crossings
     - 3.06 to 4.43 MHz
     - ss_cold_high_hv, ff_hot_low_lv
     - 2.8 to 5.0 MHz
     - ring_free
     - extracted
   * - Pulse width over stage delay T0, corners and crossings
     - 0.90 to 1.02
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
     - 73.2 deg
     - tt
     - at least 60 deg
     - amp_loop
     - schematic
   * - Amplifier settling from the supply ramp, each stage
     - 3.08 us
     - ff_hot
     - at most 4 us
     - amp_startup
     - schematic
   * - Amplifier edges from 0.6 mV at the band-pass output, and in 5 mismatch samples
     - 16 of 16, rise 1.31 ns (1.43 ns in the samples)
     - ss_cold
     - 16, at most 2 ns
     - amp_floor
     - schematic, extracted load
   * - amp_floor's drive over the noise from 0.1 to 100 MHz at the band-pass output
     - 8.10 (7.26 at ff_hot_low_lv, open)
     - ff_hot
     - at least 8
     - amp_noise
     - schematic
   * - Amplifier supply current, 0.6 mV at 4 MHz at the band-pass output
     - 5.79 uA
     - tt
     - at most 6 uA
     - amp_floor
     - schematic
   * - Amplifier edges in 16 IM2 cycles with the switch running
     - 16
     - every corner
     - 16
     - rect_ripple
     - schematic, extracted load
   * - Smallest IM2 cycle at the band-pass output with the switch running
     - 68.4 mV (46.1 mV at ss_cold_high_hv, ``make crossings``)
     - ss_cold
     - at least 6 mV
     - rect_ripple
     - schematic
   * - Amplitude of vdc's 4 MHz component, and its peak-to-peak swing in an IM2 cycle as a share
       of vdc, switch open
     - 367 mV, 43.7 %
     - tt
     - at least 200 mV and 40 %
     - rect_ripple
     - schematic
   * - vdc time constant with 100 kohm and 1 pF
     - 0.17 us
     - ff_hot
     - at most 0.45 us
     - rect_ripple
     - schematic
   * - Backscatter depth, the rectifier's input power with the switch held open over held shut
     - 3.93 dB (3.15 dB at ff_hot_lv)
     - ff_hot
     - at least 3.0 dB
     - backscatter_depth
     - schematic
   * - Lock 3 dB under the specified power, switch running
     - locks at tt, ss_cold, ff_hot, ff_hot_lv
     - four crossings miss
     - aim, no row
     - chain_backscatter, single runs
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

   * - Figure at tt (model bench, CI run of commit 80abbd2)
     - Value
     - Kind and run
   * - Free-running ring f0, stage delay T0
     - 3.662 MHz, 45.5 ns
     - extracted core, model bench
   * - Model's lock-range edges
     - 2.641 to 5.569 MHz
     - model, from the extracted core's phase response
   * - Transistor edges searched from them
     - 2.670 to 5.750 MHz
     - extracted core, model bench
   * - Distance of the model's edges, share of the transistor width
     - 0.96 % and 5.86 %
     - model against extracted core (limit 10 %)
   * - Lock time at 4 MHz from half a cycle off the locked phase
     - 1.25 us
     - model
   * - Period jitter of the free-running ring
     - 242 ps
     - model estimate from .noise
   * - clk_out phase noise at 10 kHz, locked
     - -105.3 dBc/Hz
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
  It adds to the ring's own noise in power. The band is narrower than the 0.1 to 100 MHz of
  amp_noise, which gives about 18 % more noise at tt, and the amplifier's share lies 37 dB under
  the ring's, so the estimate does not move.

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
  the link keeps its tt match. vdc is 1.72 V at tt, 0.79 V at ss_cold, 0.77 V at ff_hot and
  0.59 V at the slow crossings with high passives (rect_ripple, schematic, at 0.1 ns with the
  pre-warped link, which reads up to 2.6 % low against 20 ps).
* The backscatter depth spreads over the corners, from 3.15 dB at ff, 80 C, 1.62 V with high
  passives to 10.3 dB at ss, 1.98 V, -20 C with high passives, because the slow rectifier converts
  more steeply and the switch's gate drive is strongest there. The power that the tag draws from
  the reader changes much less than this depth between the two states of the switch.
* The switch is timed from the ring's second stage, so its edges sit closer to the envelope's
  crest the nearer f0 is to 4 MHz: 0 to 55 ns after it at the specified power over the corners and
  crossings, later where f0 is lower. With equal halves the IM2 cycles charge vdc alike, but the
  injection pulses' spacing still alternates by about a tenth of a cycle, which the slowest ring
  must follow.
* The amplifier's drive of 0.6 mV is 8.10 times its noise over 0.1 to 100 MHz at ff_hot but only
  7.26 to 7.80 times at the three fast, hot crossings. A narrower amplifier band met the ratio
  there but broke lock with the switch running at the slow crossings (design notes).
* At the slow, cold crossings with high passives, a 4.4 MHz drive makes the ring alternate its
  periods, which the divider turns into a clk_out duty cycle of up to 52.9 % (``duty`` bench),
  while clk_out's rising edges stay on the grid. Which half of clk_out gets the short period
  depends on the divider's state when the orbit settles.
* Sensitivity. With equal tones the chain locks at 75.2 uW (3 dB under the specified power) and
  below at every corner and crossing: ``make min-power`` on commit 1423e55, with the narrowed
  amplifier since replaced, found locks at 37.7 uW at ss_cold and the slow crossings and at
  4.7 uW at tt, ff_hot and the fast crossings, each stopped where the band-pass amplitude fell
  under 8 times the amplifier's noise. With the switch running, single chain_backscatter runs of
  the landed cells at 75.2 uW lock at tt, ss_cold, ff_hot and ff, 80 C, 1.62 V with high passives,
  and miss at the other four crossings, where the loop settles with one injection pulse every
  500 ns and the switch's edges 50 to 75 ns after the crest (signoff/pending).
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
     - ``make plots`` after ``make check``, with the other crossings if ``make crossing-lockrange``
       has run
   * - phase_response.png, phase_noise.png
     - ``make plots`` after ``make check`` (the model bench's run at tt)
   * - layout.png
     - ``make layout-png``

The committed plots come from ``make plots`` after the clean-clone CI of commit 80abbd2, without
``make crossing-lockrange``, so lockrange.png shows ff_hot_low_lv alone of the crossings.

.. image:: chain_tt.png
   :alt: clk_out and the injection pulses at tt, and each clk_out edge against the 2 MHz grid

.. image:: lockrange.png
   :alt: Lock range at every corner, mismatch sample and ff_hot_low_lv against 3.6 to 4.4 MHz

.. image:: layout.png
   :alt: Layout of the bias, pulse generator, ring and divider
