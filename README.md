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

Every figure below is from the transistor schematic in ngspice, with estimated wire loads, over the corners tt, ss_cold (ss, 1.62 V, -20 C, low resistors and MIM) and ff_hot (ff, 1.98 V, 80 C, high resistors and MIM). The worst corner is given. The figures come from one `signoff run signoff/incilock.toml`, made by `.ci/run` in a clean clone. Nothing is extracted from a layout yet, and no figure comes from the model yet.

| Figure | Worst | Where | Limit | Bench | Kind |
|---|---|---|---|---|---|
| Lock, equal tones (slips, 8 to 16 us) | 0 | every corner | 0 | chain_equal | schematic |
| Lock, tones 6 dB apart | 0 | every corner | 0 | chain_unequal | schematic |
| Lock with the backscatter switch running | 0 | every corner | 0 | chain_backscatter | schematic |
| Power of amplifier, pulse generator, ring and divider with ibias | 21.0 uW | tt | at most 40 uW | chain_equal | schematic |
| Lowest injection that locks, square-wave drive | 3.22 MHz | ss_cold | at most 3.6 MHz | lockrange | schematic |
| Highest injection that locks, square-wave drive | 6.31 MHz | ff_hot | at least 4.4 MHz | lockrange | schematic |
| The same, 5 mismatch samples at ss_cold and ff_hot | 3.30 and 6.07 MHz | ss_cold, ff_hot | 3.6 and 4.4 MHz | lockrange | schematic |
| Amplifier bias loop phase margin | 69.7 deg | ff_hot | at least 60 deg | amp_loop | schematic |
| Amplifier settling from the supply ramp | 1.33 us | ff_hot | at most 4 us | amp_startup | schematic |
| Free-running ring frequency | 4.14 to 4.61 MHz | ff_hot, ss_cold | 3.92 to 4.79 MHz | ring_free | schematic |
| Pulse width over stage delay T0 | 1.10 | ff_hot | 0.8 to 1.25 | pulse_width | schematic |
| 4 MHz ripple on vdc, switch open | 212 mV | tt | at least 200 mV | rect_ripple | schematic |
| vdc time constant with 100 kohm and 1 pF | 0.21 us | ss_cold | at most 0.45 us | rect_ripple | schematic |
| Backscatter depth, switch held | 3.11 dB | ff_hot | at least 3.0 dB | backscatter_depth | schematic |
| Amplifier edges from 20 mV at the band-pass output | 32 of 32 | every corner | 32 | amp_floor | schematic |

The rows still open are listed with their reasons in [signoff/pending](signoff/pending). The chain locks at every locked corner, but vdc is only about 1.0 V at tt, and at ss_cold and ff_hot it falls to 0.17 V and 0.32 V (rect_ripple, schematic), because the MIM corner detunes the coil's tank. The clock still locks there, because the amplifier gives full-swing edges from 5 mV or less at every corner (amp_floor rerun at smaller amplitudes, schematic), but the harvested supply would not serve the tag. The plot below comes from chain_equal at tt on the schematic (`make demo`).

![clk_out and the injection pulses at the end of the run, and each clk_out edge against the 2 MHz grid](doc/chain_tt.png)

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

You need the SKY130 PDK under $PDK_ROOT, ngspice 45 with its shared library, and `signoff`, the sign-off command of this workplace, which the project's checks are run through. Only a final line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make demo` | Runs the whole chain at tt and writes doc/chain_tt.png (clk_out and the injection pulses, and each clk_out edge against the 2 MHz grid). |
| `make check` | Installs the Python packages, runs the tests (pytest), then `signoff run` on each configuration in signoff/. |

`make sim BENCH=ring_free CORNER=ss_cold` runs one bench at one corner, and `make tables` remakes the gm/ID and stage-delay tables in incilock/tables/. `.ci/run` installs what it needs into build/venv, prints signoff/pending and calls `make check`.

One chain run (chain_equal, 16.2 us at a 0.1 ns step) took 3 min 28 s on one core at tt while other runs shared the machine, against a budget of 8 minutes. A lock-range search runs 50 to 70 transients of the core in one ngspice session, about 13 s each on a free core, so it takes 11 to 15 minutes, over its 5 minute budget (listed in signoff/pending). The whole of `.ci/run` took 36 minutes (2164 s) on 8 cores, most of it in the 13 lock-range searches (three corners and ten mismatch samples).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the assemblies incilock_core.spice and incilock.spice |
| benches/ | ngspice decks, and the reader link and chain bench that the chain decks include |
| incilock/ | Edge counter, slip detector, lock-range search, chain check, sizing scripts and their tables |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design notes and plots |
| tests/ | pytest files, with hand-written inputs in tests/cases/ |
