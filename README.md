# incilock

incilock is a crystal-less 2 MHz clock for a battery-free SKY130 tag. The reader powers the tag with two carriers, 404 MHz and 408 MHz. The tag's rectifier is nonlinear, so its output vdc carries their 4 MHz difference (the IM2 tone) as a ripple on the harvested DC. A passive band-pass picks out the ripple, a self-biased inverter amplifier squares it, and a pulse generator turns each rising edge into a pulse about one ring-stage delay wide. The pulses injection-lock a three-stage current-starved ring oscillator to 4 MHz, and a divide-by-two gives clk_out. clk_out also drives the backscatter switch, so the uplink runs on the reader's own frequency with no crystal and no trim.

The technique is IM2 pulse injection locking, from Z. Chang et al., "A Crystal-Less Clock Generation Technique for Battery-Free Wireless Systems" (IEEE TCAS-I, 2022), carried from 65 nm to SKY130. SKY130's higher thresholds and 1.8 V core cost headroom in the rectifier and amplifier, which is why the rectifier and the amplifier's PMOS are low-threshold devices.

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

The bias, pulse generator, ring and divider are drawn (layout/core.py) and simulated from the netlist that Magic extracts from their layout, with capacitance only. The rectifier, backscatter switch, band-pass and amplifier are still schematics. The corners are tt, ss_cold (ss, 1.62 V, -20 C, low resistors and MIM) and ff_hot (ff, 1.98 V, 80 C, high resistors and MIM), and five crossings (signoff/crossings.toml), of which ff_hot_low_lv (ff, 1.62 V, 80 C, low passives) holds the fastest ring and leaves the least lock-range margin. The slowest ring, at ss_cold_high (ss, 1.62 V, -20 C, high passives), locked from 2.25 to 4.89 MHz (lockrange in an earlier clean-clone run of the same cells, recorded in doc/design_notes.rst). The worst value is given. The figures come from `.ci/run` in a clean clone (`signoff run` on signoff/incilock.toml, signoff/core.toml and signoff/crossings.toml). No figure comes from the model yet.

| Figure | Worst | Where | Limit | Bench | Kind |
|---|---|---|---|---|---|
| Lock, equal tones (slips, 8 to 16 us) | 0 | every corner | 0 | chain_equal | extracted core, schematic front end |
| Lock, tones 6 dB apart | 0 | every corner | 0 | chain_unequal | extracted core, schematic front end |
| Lock with the backscatter switch running | 0 | every corner | 0 | chain_backscatter | extracted core, schematic front end |
| Power of amplifier, pulse generator, ring and divider with ibias | 31.2 uW | tt | at most 40 uW | chain_equal | extracted core, schematic amplifier |
| Lowest injection that locks, square-wave drive | 2.76 MHz | ss_cold | at most 3.6 MHz | lockrange | extracted |
| Highest injection that locks, square-wave drive | 5.66 MHz | ff_hot | at least 4.4 MHz | lockrange | extracted |
| The same, 5 mismatch samples at ss_cold and ff_hot | 2.89 and 5.69 MHz | ss_cold, ff_hot | 3.6 and 4.4 MHz | lockrange | extracted |
| The same at the crossing with the least margin | 3.27 and 7.11 MHz | ff_hot_low_lv | 3.6 and 4.4 MHz | lockrange | extracted |
| Free-running ring frequency at tt | 3.73 MHz | tt | 3.6 to 3.9 MHz | ring_free | extracted |
| Free-running ring frequency over corners and crossings | 3.11 to 4.53 MHz | ss_cold_high_hv, ff_hot_low_lv | 2.8 to 5.0 MHz | ring_free | extracted |
| Pulse width over stage delay T0, corners and crossings | 0.92 to 1.04 | ff_hot_lv, ss_cold | 0.8 to 1.25 | pulse_width | extracted |
| Bias reference leg current | 0.979 uA | ss_cold | 0.9 to 1.1 uA | bias_mirror | extracted |
| osc edges per clk_out edge, and per switch-drive edge | 2 | every corner | 2 | divider_ratio | extracted |
| DRC errors (KLayout deck and Magic) and LVS | 0, match | four cells | 0, match | core.toml | layout |
| Amplifier bias loop phase margin | 69.7 deg | ff_hot | at least 60 deg | amp_loop | schematic |
| Amplifier settling from the supply ramp | 1.33 us | ff_hot | at most 4 us | amp_startup | schematic |
| Amplifier edges from 6 mV at the band-pass output | 16 of 16, rise 1.79 ns | ss_cold | 16, at most 2 ns | amp_floor | schematic, extracted load |
| Band-pass output in switched backscatter cycles | 8.5 mV | ss_cold | at least 6 mV | rect_ripple | schematic |
| 4 MHz ripple on vdc, switch open | 212 mV | tt | at least 200 mV | rect_ripple | schematic |
| vdc time constant with 100 kohm and 1 pF | 0.21 us | ss_cold | at most 0.45 us | rect_ripple | schematic |
| Backscatter depth, switch held | 3.11 dB | ff_hot | at least 3.0 dB | backscatter_depth | schematic |

The rows still open are listed with their reasons in [signoff/pending](signoff/pending). vdc is about 1.0 V at tt, but at ss_cold and ff_hot it falls to 0.17 V and 0.32 V (rect_ripple, schematic), because the MIM corner detunes the coil's tank. The clock still locks at the locked corners, but the harvested supply would not serve the tag. At the crossing ss_cold_high vdc falls to 0.05 V and the chain with the switch running misses a pulse, and at ff, 80 C, 1.62 V the switch gives 2.6 to 2.7 dB (`make crossings`, recorded in doc/design_notes.rst). The plot below comes from chain_equal at tt (`make demo`, extracted core).

![clk_out and the injection pulses at the end of the run, and each clk_out edge against the 2 MHz grid](doc/chain_tt.png)

The four drawn cells (`make layout-png`):

![Layout of the bias, pulse generator, ring and divider](doc/layout.png)

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| rf_p, rf_n | in | up to about 1 V peak, differential | Coil terminals (33.5 nH, Q 18.5) |
| vdc | out | about 1 V at tt | Rectified supply. Its load must stay within 100 kohm and 1 pF, because the 4 MHz ripple that the clock locks to exists only while vdc recharges on every IM2 cycle. A regulator's storage capacitor must sit behind an isolating element. |
| vdd, vss | supply | 1.62 V to 1.98 V | Core supply |
| ibias | in | 1 uA into the pin | Reference current |
| bs_en | in | CMOS | Lets clk_out drive the backscatter switch |
| clk_out | out | CMOS, 2 MHz, 100 fF | Tag clock |

## Using the project

You need the SKY130 PDK under $PDK_ROOT, ngspice 45 with its shared library, Magic, netgen and KLayout, and `signoff`, the sign-off command of this workplace, which the project's checks are run through. Only a final line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the set-up. Each installs the Python packages of requirements.txt into the Python that runs it (set PYTHON to choose another) and draws the layout first.

| Command | What it does |
|---|---|
| `make demo` | Runs the whole chain at tt and writes doc/chain_tt.png (clk_out and the injection pulses, and each clk_out edge against the 2 MHz grid). |
| `make check` | Runs the tests (pytest), then `signoff run` on each configuration in signoff/, side by side. |

`make sim BENCH=ring_free CORNER=ss_cold` runs one bench at one corner, `make crossings` runs the shortest bench of every block at the five crossings into build/crossings/, `make layout` draws the core into build/gds/, and `make tables` remakes the gm/ID and stage-delay tables in incilock/tables/. `.ci/run` installs what it needs into build/venv, prints signoff/pending and calls `make check`.

## Run time

The whole of `.ci/run` in a clean clone took 35 min 14 s on this machine's 8 cores and 240 min of CPU (14408 s, `time bash .ci/run` with an empty HOME), against budgets of 30 min and 150 min of CPU, so a 2-core machine would need about two hours and could be stopped by CI's 120 min limit (listed in signoff/pending as ci_time). Most of it goes to the 14 lock-range searches (three corners, ten mismatch samples and one crossing), each 37 to 41 transients of the extracted core at a 1 ns step, which took 663 to 748 s of CPU each in that run against a budget of 7 min (search_time). The three chain benches at three corners take about 200 s of CPU a run (chain_equal at tt, measured alone). Coarser steps of 1.5 ns and 2 ns moved the lock-range edges at tt by 13 kHz and more, over the search's 10 kHz resolution, so the step stays 1 ns (doc/design_notes.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the assemblies incilock_core.spice and incilock.spice |
| benches/ | ngspice decks, and the reader link and chain bench that the chain decks include |
| incilock/ | Edge counter, slip detector, lock-range search, chain check, crossing sweep, sizing scripts and their tables |
| layout/ | The gdstk script that draws the bias, pulse generator, ring and divider, and its plot |
| signoff/ | The sign-off configurations (incilock, core, crossings), the locked limits and the pending list |
| doc/ | Design review, design notes and plots |
| tests/ | pytest files, hand-written inputs in tests/cases/, planted faults in tests/faults/ |
