# incilock

incilock is a crystal-less 2 MHz clock for a battery-free SKY130 tag. The reader powers the tag with two carriers, 404 MHz and 408 MHz. The tag's rectifier is nonlinear, so its output vdc carries their 4 MHz difference (the IM2 tone) as a ripple on the harvested DC. A passive band-pass picks out the ripple, a self-biased inverter amplifier squares it, and a pulse generator turns each rising edge into a pulse about one ring-stage delay wide. The pulses injection-lock a three-stage current-starved ring oscillator to 4 MHz, and a divide-by-two gives clk_out. clk_out also drives the backscatter switch, so the uplink runs on the reader's own frequency with no crystal and no trim.

The technique is IM2 pulse injection locking, from Z. Chang et al., "A Crystal-Less Clock Generation Technique for Battery-Free Wireless Systems" (IEEE TCAS-I, 2022), carried from 65 nm to SKY130. [doc/datasheet.rst](doc/datasheet.rst) is the user guide: the design, what changed from the 65 nm design and why, the ports, the operating conditions, the injection model, the clock divider logic and the known limits.

```
 reader                      incilock
 404 + 408 MHz               +------------+ vdc  +----------+ bp  +-----+ sq  +-----------+ pulse +------+ osc  +---------+ clk_out
 50 ohm -> link -> coil -+---| rectifier  |--+-->| band-pass|---->| amp |---->| pulse gen |------>| ring |----->| divider |-------->
                         |   +------------+  |   +----------+     +-----+     +-----^-----+       +--^---+      +----+----+
                         |                   +-> 100 kohm (load)                    | vbn, vbp       |              | bs_drive
                         +------ backscatter switch <-----------------------------------------------------------------+
                                                          ibias (1 uA) -> bias -----+----------------+
```

## Results

The bias, pulse generator, ring and divider are drawn (layout/core.py) and simulated from the netlist that Magic extracts from their layout. The rectifier, backscatter switch, band-pass and amplifier are schematics with estimated wire and well loads. The corners are tt, ss_cold (ss, 1.62 V, -20 C, low resistors and MIM) and ff_hot (ff, 1.98 V, 80 C, high resistors and MIM), and five crossings (signoff/crossings.toml). The worst value is given. Every figure comes from `.ci/run` in a clean clone of commit 80abbd2 on 8 cores (`signoff run` on signoff/incilock.toml, signoff/core.toml and signoff/crossings.toml), which ended with SIGNOFF PASS, SIGNOFF PASS and SIGNOFF OPEN, except those whose Bench names a make target. The figures of `make crossing-mismatch`, `make crossing-lockrange` and `make lockmap` come from their runs on commit 9744575, whose core had no switch latch and ran 1.8 % faster (f0 3.73 against 3.66 MHz at tt), with the one-stage amplifier; they were not rerun. The figure of `make crossings` comes from its runs recorded in the design notes (Crossings).

| Figure | Worst | Where | Limit | Bench | Kind |
|---|---|---|---|---|---|
| Lock, equal tones (slips, 8 to 16 us) | 0 | every corner | 0 | chain_equal | extracted core, schematic front end |
| Lock, tones 6 dB apart | 0 | every corner | 0 | chain_unequal | extracted core, schematic front end |
| Lock with the backscatter switch running | 0 | every corner | 0 | chain_backscatter | extracted core, schematic front end |
| The same at the slow crossing with high passives and 1.98 V | 0 | ss_cold_high_hv | 0 | chain_backscatter | extracted core, schematic front end |
| Power of amplifier, pulse generator, ring and divider with ibias | 33.4 uW | tt | at most 40 uW | chain_equal | extracted core, schematic amplifier |
| Lowest injection that locks, square-wave drive | 2.72 MHz | ss_cold | at most 3.6 MHz | lockrange | extracted |
| Highest injection that locks, square-wave drive | 5.56 MHz | ff_hot | at least 4.4 MHz | lockrange | extracted |
| The same, stepped to the stretch edges in 2 % steps | locked from 3.2 to 4.8 MHz | every corner | 3.2 and 4.8 MHz (stretch) | lockrange | extracted |
| The same, 5 mismatch samples at ss_cold and ff_hot | 2.85 and 5.55 MHz | ss_cold, ff_hot | 3.6 and 4.4 MHz | lockrange | extracted |
| The same at the crossing with the least margin | 3.23 and 6.95 MHz | ff_hot_low_lv | 3.6 and 4.4 MHz | lockrange | extracted |
| The same, 5 mismatch samples there | 3.43 and 7.13 MHz | ff_hot_low_lv | 3.6 and 4.4 MHz | `make crossing-mismatch` | extracted |
| The same at all five crossings | 2.24 to 3.28 and 4.87 to 7.11 MHz | ss_cold_high_hv, ff_hot_low_lv | 3.6 and 4.4 MHz | `make crossing-lockrange` | extracted |
| Holes in the lock map, 2 % steps across the whole window | none | tt, ss_cold, ff_hot | none | `make lockmap` | extracted |
| clk_out duty cycle at 3.6 and 4.4 MHz | 49.9 to 50.6 % | ss_cold, tt | 45 to 55 % | lockrange | extracted |
| The same at the crossings | 50.2 to 52.9 % | ff_hot_low, ss_cold_high | 45 to 55 % | duty, lockrange | extracted |
| Model's edges from the core's phase response, distance from the transistor edges | 0.96 and 5.86 % of the width | tt | at most 10 % | model | model against extracted |
| Model's window | 2.64 to 5.57 MHz | tt | 3.6 to 4.4 MHz | phase_response | model |
| clk_out phase noise at 10 kHz, locked (stretch), ring and amplifier | -105.3 dBc/Hz (amplifier alone -142.2) | tt | at most -90 dBc/Hz | model | model estimate from .noise |
| Free-running ring frequency at tt | 3.66 MHz | tt | 3.6 to 3.9 MHz | ring_free | extracted |
| Free-running ring frequency over corners and crossings | 3.06 to 4.43 MHz | ss_cold_high_hv, ff_hot_low_lv | 2.8 to 5.0 MHz | ring_free | extracted |
| Pulse width over stage delay T0, corners and crossings | 0.90 to 1.02 | ff_hot_lv, ss_cold | 0.8 to 1.25 | pulse_width | extracted |
| Bias reference leg current | 0.979 uA | ss_cold | 0.9 to 1.1 uA | bias_mirror | extracted |
| osc edges per clk_out edge, and per switch-drive edge | 2 | every corner | 2 | divider_ratio | extracted |
| DRC errors (KLayout deck and Magic) and LVS | 0, match | four cells | 0, match | core.toml | layout |
| Amplifier bias loop phase margin, each stage | 73.2 deg | tt | at least 60 deg | amp_loop | schematic |
| Amplifier settling from the supply ramp, each stage | 3.08 us | ff_hot | at most 4 us | amp_startup | schematic |
| Amplifier edges from 0.6 mV at the band-pass output | 16 of 16, rise 1.31 ns | ss_cold | 16, at most 2 ns | amp_floor | schematic, extracted load |
| The same, 5 mismatch samples | 16 of 16, rise 1.43 ns | ss_cold | 16, at most 2 ns | amp_floor | schematic, extracted load |
| amp_floor's drive over the noise from 0.1 to 100 MHz at the band-pass output | 8.10 | ff_hot | at least 8 | amp_noise | schematic |
| The same at the crossings | 7.26 (open, signoff/pending) | ff_hot_low_lv | at least 8 | amp_noise | schematic |
| Amplifier supply current, 0.6 mV at 4 MHz at the band-pass output | 5.79 uA | tt | at most 6 uA | amp_floor | schematic |
| Amplifier edges in 16 IM2 cycles with the switch running, pulse generator as load | 16 | every corner | 16 | rect_ripple | schematic, extracted load |
| Smallest IM2 cycle at the band-pass output with the switch running | 68.4 mV | ss_cold | at least 6 mV | rect_ripple | schematic |
| The same at the crossings | 46.1 mV | ss_cold_high_hv | at least 6 mV | `make crossings` | schematic |
| Amplitude of vdc's 4 MHz component, and its peak-to-peak swing in an IM2 cycle over vdc, switch open | 367 mV, 43.7 % | tt | at least 200 mV and 40 % | rect_ripple | schematic |
| vdc with 100 kohm and 1 pF, switch open | 0.77 V | ff_hot | at least 0.5 V | rect_ripple | schematic |
| vdc time constant with 100 kohm and 1 pF | 0.17 us | ff_hot | at most 0.45 us | rect_ripple | schematic |
| Backscatter depth, the rectifier's input power with the switch held open over held shut | 3.93 dB | ff_hot | at least 3.0 dB | backscatter_depth | schematic |
| The same at the fast crossings at 1.62 V | 3.15 dB | ff_hot_lv | at least 3.0 dB | backscatter_depth | schematic |
| Lock 3 dB under the specified power (75.2 uW), switch running | locks at tt, ss_cold, ff_hot, ff_hot_lv; misses at the other four crossings | | aim, no row | chain_backscatter, single signoff sim runs | extracted core, schematic front end |
| Lowest locking power, equal tones | 37.7 uW or less | every corner and crossing | aim, no row | `make min-power` (commit 1423e55) | extracted core, schematic front end |
| Clock divider logic: bench failures, unknowns after reset | 0, 0 | Icarus | 0 | clkdiv_sim | RTL |
| Clock divider logic: setup and hold slack, slow and fast corners, 5 % derate | 396.3 and 0.11 ns | sky130hd | at least 0 | clkdiv_flow | routed layout |
| Clock divider logic: violations after detailed routing | 0 | sky130hd | 0 | clkdiv_flow | routed layout |

The lock-range search steps 3.6 to 4.4 MHz in 40 kHz steps, and at the three corners on to 3.2 and 4.8 MHz in 2 % steps. A printed edge beyond those is the edge next to the one that the ring's free-running frequency predicts, bisected to 40 kHz in the lock-range bench (10 kHz in the model bench), and the span between was not stepped in CI; `make lockmap` steps it. The core draws its power from vdd, because the rectifier delivers 30.4 uW into its load at tt and 6.2 uW at ff_hot (datasheet, Power balance). The core's power and the amplifier's current are drawn with the reader's tones present. Without an IM2 tone, as whenever the reader pauses, the squaring replica rests at its trip point, the first output inverter conducts through both its devices, and the amplifier draws 9.54 uA at tt (amp_floor with its drive set to 1 nV in a copy of the deck, schematic, outside CI). The power that the tag draws from the reader changes much less than the backscatter depth, which is the rectifier's own input power.

The backscatter switch changes state near the crest of the IM2 envelope, where each IM2 cycle sees it closed for about half its conduction, so the cycles charge vdc alike and the amplifier gives an edge in each. The divider takes that timing from the ring's second stage. The rows still open are listed with their reasons in [signoff/pending](signoff/pending): the amplifier's noise margin over its whole band at the three fast, hot crossings, and lock with the switch running 3 dB under the specified power at four crossings. The datasheet states these limits in full.

![clk_out and the injection pulses at the end of the run, and each clk_out edge against the 2 MHz grid (chain_equal at tt in the CI of commit 80abbd2, extracted core, schematic front end)](doc/chain_tt.png)

![Lock range at every corner, mismatch sample and at ff_hot_low_lv against 3.6 to 4.4 MHz (lockrange in the CI of commit 80abbd2, extracted core)](doc/lockrange.png)

## Using the project

You need the SKY130 PDK under $PDK_ROOT, ngspice 45 with its shared library, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and `signoff`, the sign-off command of this workplace, which the project's checks are run through. Only a final line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the set-up. Each makes the project's own Python environment in build/venv with the `python3` first on the path (set BASE_PYTHON to choose another), installs the packages of requirements.txt into it, and draws the layout first. Debian's system Python refuses packages installed beside its own, so nothing is installed outside build/.

| Command | What it does |
|---|---|
| `make demo` | Runs the whole chain at tt and writes build/chain_tt.png (clk_out and the injection pulses, and each clk_out edge against the 2 MHz grid). |
| `make check` | Runs the tests (pytest), then `signoff run` on each configuration in signoff/: incilock.toml on every core, the other two one after another beside it. |

Other targets: `make sim BENCH=ring_free CORNER=ss_cold` runs one bench at one corner, `make crossings` runs the shortest bench of every block at the five crossings, `make crossing-lockrange` searches the lock range at all five, `make crossing-mismatch` searches it with five mismatch samples at ff_hot_low_lv, `make lockmap` maps the lock range in 2 % steps at tt, ss_cold and ff_hot, `make min-power` finds the lowest reader power that still locks at every corner and crossing, with equal tones and with the switch running, and marks a lock whose band-pass amplitude lies under 8 times the amplifier's noise as noise-limited (`make min-power CORNERS=tt BENCHES=chain_equal` runs part of it), `make logic-sim` and `make flow` run the clock divider's bench and its OpenROAD flow, `make plots` remakes the datasheet's plots in doc/ from the last runs, `make layout` draws the core into build/gds/, and `make tables` remakes the gm/ID and stage-delay tables. `.ci/run` installs the system packages that it needs, prints signoff/pending and calls `make check`.

## Run time

The whole of `.ci/run` in a clean clone of commit 5ff4967, whose cells, benches and checks are those of commit 80abbd2, took 81 min 48 s on this machine's 8 cores with nothing else running and 589 min of CPU (35343 s of user and system time, `time bash .ci/run` with an empty HOME), and ended with SIGNOFF PASS, SIGNOFF PASS and SIGNOFF OPEN. One chain_equal run at tt alone, from that CI's deck, took 278 s of CPU right after it, so this CI is 127 units. The same cells and checks took 56 min 26 s and 381 min of CPU in the clean-clone CI of commit 75fdae0 earlier the same day, when the machine ran faster; that chain_equal unit was not measured. Since the ledger below was measured, CI has gained rows, among them amp_noise at the corners and crossings, five amp_floor samples and a chain_backscatter run at ss_cold_high_hv. The ledger was not remeasured by bench. Neither CI was run held to two cores: at the 0.76 of the 8-core CPU that the two-core run of commit ad14703 took, it would need about 224 min, past the 120-minute stop; CI stays over its budgets (signoff/pending, ci_time).

The figures below are the last measurements by bench.

The whole of `.ci/run` in a clean clone of commit 9744575 took 43 min 21 s on this machine's 8 cores and 300 min of CPU (17916 s of user and system time, `time bash .ci/run` with an empty HOME), and ended with SIGNOFF PASS for all three configurations. The same CI of commit ad14703, which differs from it only in the order of the benches in signoff/incilock.toml, held to two cores (`taskset -c 0,1`, the system's Python 3.13 first on the path) took 115 min 50 s and 227 min of CPU, and ended with SIGNOFF PASS for all three configurations and the same figures. The budgets are 30 min on 8 cores, 180 min of CPU and 100 min held to two cores, so CI is over them on this machine and the item stands in signoff/pending (ci_time).

One chain_equal run at tt alone took 218 s of CPU on the same machine, the unit of the ledger below. The ledger is the CPU of every process of the 8-core run, read from /proc once a second and grouped by run folder. In CI eight simulations share the machine, and a chain_equal run took 342 to 378 s there, so CI's CPU is about 1.6 times the sum of its runs alone. `make check` runs signoff/incilock.toml with one worker a core and the two smaller configurations one after another beside it with one worker. signoff starts the benches in the order of the rows that read them, so the chain runs start first, then the lock-range searches and the model bench, then the benches of the project's own rows, and the faults last.

| Bench | CPU in CI (s) | Units |
|---|---|---|
| lockrange, incilock.toml (3 corners, 10 samples) | 10212 | 46.8 |
| chain_equal, chain_unequal, chain_backscatter | 3247 | 14.9 |
| injection_drain_grounded fault (chain_equal at tt) | 239 | 1.1 |
| lockrange, crossings.toml (ff_hot_low_lv) | 768 | 3.5 |
| model | 602 | 2.8 |
| phase_response and injection_resistor_long fault | 288 | 1.3 |
| backscatter_depth | 535 | 2.5 |
| rect_ripple | 482 | 2.2 |
| duty (four crossings) | 405 | 1.9 |
| ring_free and pulse_width (core and crossings) | 655 | 3.0 |
| amp_floor, amp_loop, amp_startup | 243 | 1.1 |
| clkdiv_sim, clkdiv_flow and their fault | 113 | 0.5 |
| DRC, LVS, extraction, bias_mirror, divider_ratio, layout fault | 25 | 0.1 |
| set-up, layout, pytest, signoff itself | 104 | 0.5 |
| Total | 17916 | 82.2 |

The locked rows alone take the 13 searches of incilock.toml and the nine chain runs, 62 of the 82 units. A search holds 22 coarse runs (4 ns, bypass) from 3.6 to 4.4 MHz, 11 more to 3.2 and 4.8 MHz at the three corners, and 11 to 17 runs at 1 ns near the edges.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the assemblies incilock_core.spice and incilock.spice |
| benches/ | ngspice decks, the reader link and chain bench that the chain decks include, and the divider logic's testbench |
| incilock/ | Edge counter, slip detector, lock-range search, injection model, chain check, sweeps, plots, sizing scripts and their tables |
| layout/ | The gdstk script that draws the bias, pulse generator, ring and divider, and its plot |
| rtl/, flow/ | The clock divider logic and its OpenROAD flow |
| signoff/ | The sign-off configurations (incilock, core, crossings), the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes and plots |
| tests/ | pytest files, hand-written inputs in tests/cases/, planted faults in tests/faults/ |
