# asaro-sampler

asaro-sampler is the sampling-clock PLL of a 1 GS/s 6-bit ADC on SKY130, at 1.8 V ±5% from −40 to 125 °C. A three-stage current-starved ring with a 16-band MIM bank is locked to a 50 MHz reference by a sub-sampling phase detector: the ring's own edge is sampled at each reference edge, so the divider is outside the locked path. A frequency-locked helper with a dead zone timed by replica ring stages pulls the ring into the detector's capture range and stays silent in lock; its latched outputs make every dead-zone pulse whole, and released outside its zone it corrects without overshoot and hands over at seven of eight starts run, not always within the 40 cycles that its row allows (pending `fll_handover`). The control logic `sspll_ctrl` starts the loop, searches the band, calibrates the detector's gain, hands over to the detector and moves bands as the temperature drifts. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and an edge-by-edge model fitted at each corner from the block benches and from an AC run of the whole top judges the loop's bandwidth, margin, jitter and cold start through its sampled loop gain. The sampler, which sets the loop's sampling instant, is drawn in Magic from the kit's device generators, and every bench simulates its extracted netlist. The temperature ramp, the logic's OpenROAD flow and the datasheet are later work.

## 1 Block diagram

```
 REF ── refbuf ─ REFS ─ pulser ─ SMP,PMP ─┐        VREF (refbuf)
                          └─ REFD ─┐      ▼          ▼
          RING ───────────────────────► sampler ── pump ──┐
            ▲      divider ◄── RING    │                  ├── VCTRL ── filter (VC1)
            │        │ DIV, DIV8      pfd ◄── REFD        │     ├── vcmon ── VHI,VLO
          ring ◄─ bankdrv ◄─ T0..T14   └─ UPZ,DNZ ─ dzpump┘     └── ring ── clkbuf ── CLK_OUT (100 fF)
 bias ── IB_SSPD, IB_FLL, IB_BANK ──► sampler, pump, dzpump, bankdrv
 sspll_ctrl (rtl/) ── BIAS_EN, PRE_*, CNT_EN, T0..T14, SLOW, SSPD_EN, FLL_EN, TRIM0..5, P0..P3, DIV_RSTB
```

The top `spice/sspll.spice` instantiates the thirteen leaf blocks and holds no source or ideal element. The logic's outputs are ports of the top. The transistor loop bench drives them as preset levels taken from the logic's cold start in the model.

## 2 Results

The table below gives every row of the specification with its limit, its figures at the corners it is judged at, where they come from and the run that made them. "CI" is `bash .ci/run` on a clean clone of commit 28a7468 with an empty HOME, on 2026-12-21, whose `signoff run` verdicts are given in section 5. Transistor figures are from the sampler's extracted layout (capacitance only) and the other blocks' schematics with estimated wire loads. Since the CI run of 28a7468 the benches simulate the kit's standard cells from their extracted layouts too (junction areas and cell wiring, capacitance only); the rows of the helper's silence, the lock point's margin and the helper's handover below come from the CI run of commit e3f0f9a on those netlists (latched pfd, five-unit helper pump) and the design runs of 2026-12-24, and the other figures from that CI run on the kit's schematic cell netlists. Corners are tt (tt_27c_1v80), ss (ss_125c_1v71) and ff (ff_n40c_1v89). A row marked pending is on `signoff/pending` with its reason.

| Row | Limit | Figures | From | Run |
|---|---|---|---|---|
| freq_low | ≤ 0.9 GHz | tt 0.515, ss 0.353, ff 0.797 | ring bench | CI |
| freq_high | ≥ 1.1 GHz | tt 1.683, ss 1.216, ff 2.427 | ring bench | CI |
| band_overlap | ≥ 3% | tt 11.61, ss 7.45, ff 13.58 | ring bench | CI |
| band_overlap_mismatch | ≥ 3%, 5 samples | 11.52 to 11.65 at tt | ring bench | CI |
| loop_bandwidth | 2 to 5 MHz | tt 2.53 to 2.80, ss 3.60 to 4.12, ff 2.89 to 3.13, six states each | model: sampled loop gain, filter from the whole top | CI |
| phase_margin | ≥ 50° | tt 62.4 to 62.8, ss 57.5 to 59.4, ff 62.5 to 62.6, six states each | model | CI |
| jitter | ≤ 9 ps | tt 3.21, ss 2.84, ff 2.66, against a 50 MHz crystal reference of −140 dBc/Hz at 10 kHz falling 10 dB a decade to a −155 dBc/Hz floor | model, estimated | CI |
| jitter_stretch | ≤ 7 ps at tt | 3.21 | model, estimated | CI |
| snr_penalty | ≤ 1 dB | tt 0.107, ss 0.084, ff 0.074 | model, estimated | CI |
| cold_lock | ≤ 20 µs | tt 11.8 to 12.1, ss 11.9 to 12.7, ff 11.6 to 12.2 | model with the logic | CI |
| ramp_slips | 0 | pending: ramp bench not built | model with the logic | none |
| ref_spur | ≤ −35 dBc at ss | −54.89 (VCTRL ripple −63.68, sampler's kick −58.82) | spur bench: sampler and pump bench, ring's measured gain | CI |
| ref_spur_mismatch | ≤ −35 dBc at ss, 3 samples | pending: no sample has a lock point of the detector, because the pump's charge keeps one sign over the whole period | spur bench | CI |
| lock_tt_start, lock_start | ≥ 100 ps | tt 129.3, ss 127.1, ff 140.6 | settling run: behavioural ring and divider, other blocks transistors | CI |
| lock_tt_freq, lock_freq | ≤ 100 ppm | tt 21.6, ss 2.8, ff 15.5 | settling run, last 10 cycles before its reference step | CI |
| lock_tt_wander, lock_wander | ≤ 10 ps | tt 4.04, ss 1.58, ff 4.61 | settling run | CI |
| model_agreement | ≤ 20% | pending: pull-in and 25 ps step tt 19.7 and 40.1, ss 34.4 and 114.0, ff 21.3 and 69.3 | model against the settling run | CI |
| power | ≤ 25 mW at tt | 7.30 mW | ten cycles of the whole transistor loop | CI |
| logic_failures | 0 | 0 | logic bench | CI |
| logic_unknowns | 0 | 0 | Icarus reset test | CI |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | pending: flow not built | OpenROAD | none |

The drawn sampler has its own configuration, `signoff/sampler.toml`, whose row is listed below with its checks.

| Row or check | Limit | Figures | Run |
|---|---|---|---|
| sampler_tau | ≤ 40 ps | tt 28.96, ss 38.05, ff 25.03 (extracted) | CI |
| drc | no error in the kit's KLayout deck and Magic's rules | none | CI |
| lvs | match | 14 devices and 10 ports match | CI |
| pex | capacitance only | 63.1 fF of wiring, 871.5 µm² | CI |

The project's own rows in `signoff/sspll.toml` are listed below.

| Row | Limit | Figures | Run |
|---|---|---|---|
| freq_low_slow_cold, freq_high_slow_cold, band_overlap_slow_cold | ≤ 0.9 GHz, ≥ 1.1 GHz, ≥ 3% at ss, −40 °C, 1.71 V | 0.308, 1.167, 17.9 | CI |
| freq_low_fast_hot, freq_high_fast_hot, band_overlap_fast_hot | the same at ff, 125 °C, 1.89 V | 0.826, 2.327, 5.81 | CI |
| kvco_spread | ≤ 10% | tt 2.54, ss 3.54, ff 1.83 | CI |
| divider_count_slow_cold, divider_count_fast_hot | 0 miscounts at ss, −40 °C, 1.71 V and ff, 125 °C, 1.71 V | 0, 0 | CI |
| fll_silent | 0 dead-zone pulses in the last 10 cycles | tt 0, ss 0, ff 0 in the settling run and in the ten transistor cycles | loop bench, CI run of commit e3f0f9a |
| zone_margin, zone_margin_slow_cold, zone_margin_fast_hot | ≥ 70 ps from the lock point's REFD-to-DIV skew to the nearer dead-zone edge | fits tt 152.6, ss 142.1, ff 131.5, ss −40 °C 197.5, ff 125 °C 1.71 V 148.4; ten transistor cycles tt 127.1, ss 127.0, ff 134.8 | loop bench at the corners, gain bench at the crossings, CI run of commit e3f0f9a |
| fll_handover | ≥ 32 cycles with no dead-zone pulse in the 40 helper cycles after a release with the first DIV ±450 ps from REFD, SSPD pump off | pending: tt 37 (+451 ps) and 11 (−451 ps); in 100 cycles the logic would hand over 34 to 87 cycles after the release at seven of eight starts at tt, ss, ff and both crossings | helper bench, CI run of commit e3f0f9a at tt, 100-cycle design runs of 2026-12-24 |
| bandwidth_slow_cold, phase_margin_slow_cold | 2 to 5 MHz, ≥ 50° at ss, −40 °C, 1.71 V | pending: 0.89 to 0.96 MHz; 61.3 to 62.5° | gain bench, design run of 2026-12-23 |
| bandwidth_fast_hot, phase_margin_fast_hot | the same at ff, 125 °C, 1.71 V | 2.22 to 2.44 MHz, 63.1 to 63.4° | gain bench, design run of 2026-12-23 |
| loop_bandwidth_gain | 2 to 5 MHz at tt, gain bench | 2.53 to 2.80 MHz | CI |

The model takes its filter from an AC run of the whole top at the lock VCTRL, which with the window comparators on VC1 reads within 0.9 to 1.7% of the filter alone at the crossover, and its bandwidth and margin from the sampled loop (the pump's charge once a reference period), which reads 7 to 9% below the bandwidth and 4 to 6° above the margin of the plan's hold's lag at these corners. Its constants (presets, window thresholds, the sampling, pulse, REFD and divider delays, the pump's memory and its first pulse from idle) are measured at the corner. With it the trim constant `TRIM_GAIN` is 51. At the crossings the model gives 1.31 to 1.43 MHz at ss, −40 °C, 1.71 V, under the row, because the detector's gain there is the lowest and the trim sees K_vco only, and 2.47 to 2.73 MHz at ff, 125 °C, 1.71 V. The model is described in `doc/notes/model.rst`.

The whole transistor loop from a 130 ps error takes about 50 CPU-minutes a corner to settle, past the 30 minutes where the specification lets two runs serve in its place, so the loop bench makes those two runs and each figure names its run. The settling run keeps every block as transistors except the oscillator and the divider (an XSPICE oscillator at the ring bench's f(VCTRL) shaped to the ring node's own swing, digital delays for the replica stages, and a counting divider at the transistor divider's measured delay), with the time step held to 5 ps across each aperture. It pulls in from the start error, settles, and then takes a 25 ps reference step. The lock rows come from its last 10 cycles before the step, and are met at every corner. The model, started from the run's own state (edge offset, VCTRL, VC1 and the pump's first pulse from idle) at the first sampling instant and again at the step, is compared on the edge's cycle-by-cycle increments. The comparison now fails a model whose detector slope is off by 30% (27 to 28% in `tests/test_loop.py`), and it misses at every corner: near lock the settling run's detector has 0.5 to 0.7 of the detector bench's slope and holds its zero 3 to 10 ps later, so the row stays pending. Ten reference cycles of the whole transistor loop, started 20 ps ahead of the settling run's lock point, count 20 in every DIV period at every corner, fire no helper pulse, and step VCTRL up as the sampled edge comes later (8.1, 6.4 and 7.7 µV a ps at tt, ss and ff, design runs of 2026-12-23); they give the power and the REFD-to-DIV skew in each cycle, which stays 99 to 123 ps inside the dead zone's nearer edge. The transistor ring holds its edge 20 to 50 ps later than the settling run, for a reason not found, and is on the pending list.

The reference spur is met with 20 dB to spare at the nominal slow corner, where the sampler's phase kick sets most of it, and the run without the window comparators gives −54.99 dBc (`make spur-novcmon`, design run of 2026-12-21). In the three mismatch samples the pump's output units leave a charge of about +6, −36 and +11 fC a cycle at every phase, so the detector has no lock point there. This is a finding on the pump, recorded in `doc/notes/spur.rst`, section 4.2, and on the pending list.

## 3 Set-up

Two commands cover a fresh machine, from the repository's root. Both install the Python packages of `requirements.txt` on their first run.

| Command | What it does |
|---|---|
| `make loop` | the model's fits and cold start, then the specification's two loop runs at tt_27c_1v80 through `signoff sim`, printing the lock figures, and the settling run's lock transient as `doc/figures/lock_transient.png` |
| `make test` | what CI runs: pytest, then `signoff run` whole on each configuration in `signoff/`, then the open items of `signoff/pending` |

The project needs `signoff`, the sign-off command installed on the design machines, ngspice, Icarus Verilog, Yosys, Magic, KLayout and netgen, and the kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Debian and Python packages that the tests use and calls `make test`. `make gds` writes the sampler's GDS from `layout/sampler.tcl` (every target that simulates runs it first, since the benches use the extracted sampler, and no GDS is committed), `make layout-plot` draws the layout below, `make ring` draws the tuning curves, `make noise` the phase noise by source, `make spur-novcmon` runs the spur bench at ss_125c_1v71 without the window comparators, `make loop-whole` runs the whole transistor loop for 40 cycles at tt (about 50 CPU-minutes), `make isf-check` checks the ring's ISF against seeded white noise on RING at tt (about 35 CPU-minutes), and `make review` runs the block and review benches at one corner.

## 4 Blocks and ports

The leaf blocks follow SSPLL architecture, section 3. Each block's sizes and their reasons are in its netlist, and its second cut with the failures met is in `doc/notes/`.

| Block | Ports | Design |
|---|---|---|
| ring | VDD VSS VCTRL G0..G14 RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT | three starved stages of six cells, high_po resistors beside the starve devices for the fixed current, native V-to-I into a flipped-voltage-follower summing node, 15 MIM bank units a cell from 3.2 fF graded by 7.5%, replica stages for the dead zone and the pump pulse |
| bankdrv | VDD VSS IB_BANK T0..T14 SLOW G0..G14 | one slice a unit, fast drivers that hold every gate at rest, 12.5 nA slow legs only while a unit moves |
| refbuf | VDD VSS REF REFS VREF | four-inverter buffer, VREF from a self-biased copy of the divider's input inverter |
| pulser | VDD VSS REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD | 250 ps aperture, pump pulse timed by the replica stages, REFD from a lightly loaded copy of the aperture gate, which leads the sampling instant by about the sampler's lag, through copies of the divider's input, clock loads and retiming flop |
| sampler | VDD VSS RING SMP SMPB VREF TAIL DP DN IB_SSPD | drawn: native follower on the ring node, 4 µm LVT switch onto 9.3 to 10.0 fF of hold (extracted) with no MIM, matched reference side, LVT PMOS pair, 35 fF MIM on the sinks' bias |
| pump | VDD VSS IB_SSPD TAIL DP DN PMP PMPB EN TRIM0..TRIM5 VCTRL | folded transconductor, tail from its own constant-gm core, 0 to 63 output units in binary-weighted groups |
| filter | VCTRL VC1 VSS | 18.7 kΩ high_po in four segments, 24 pF and 0.7 pF MIM |
| divider | VDD VSS RING P0..P3 CNT_EN RSTB REFD DIV DIV8 | input inverters, four TSPC ÷2/3 cells, reset released on REFD through a static arming latch and a TSPC release flop, first DIV on the ring edge nearest the next REFD, retiming flop, gated ÷8 tap |
| pfd | VDD VSS REFD DIV EN DZU_IN DZU_OUT DZD_IN DZD_OUT UPZ DNZ | two flops with delayed reset, UP-only and DN-only outputs, delayed by two buffers, gated by the replica stages; each gate sets a latch that clears only after it has set, so UPZ and DNZ are whole pulses or none |
| dzpump | VDD VSS IB_FLL UPZ DNZ EN VCTRL | five 10 µA units (about 50 µA); every pulse is whole through the pfd's latch and carries 11 to 33 fC at the least, so that a pulse from the zone's edge moves the edge back inside the zone; leakage onto VCTRL under 0.1 nA at 125 °C |
| bias | VDD VSS EN IB_SSPD IB_FLL IB_BANK | beta multiplier on the filter's resistor type, start-up, 10 µA sinks |
| vcmon | VDD VSS REFS VCTRL VC1 PRE_EN PRE_MID PRE_LO PRE_HI VHI VLO | two StrongARM comparators on VC1 (LVT pair for the high threshold, native pair for the low), 620 Ω preset ladder driving VC1 and, through narrow gates, VCTRL |
| clkbuf | VDD VSS RING CLK_OUT | four tapered inverters into 100 fF |

The logic is in `rtl/` (`sspll_ctrl.sv` with its trim rule, synchronisers and package). Its ports, registers and sequence are in `doc/notes/logic.rst`.

## 5 Verification

The benches that rows read are listed below. Each is a command bench that works only through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes only in `$SIGNOFF_DIR`, runs one ngspice thread at a time and prints its CPU seconds. In `signoff/sspll.toml` the sampler has its `layout` key, so every bench simulates its extracted netlist, and each kit standard cell has one too (the kit's own layout), so every bench that lists it simulates it extracted; `tests/test_kit_cells.py` checks that each bench lists the kit cells its blocks and decks use, and `sspll/ngspice.py` refuses a bench netlist whose kit cells carry no junction areas.

| Bench | What it runs | Prints | CPU a run (CI) |
|---|---|---|---|
| ring | ring with sampler, refbuf, clkbuf and copies of the divider's input on its nodes, 16 bands at 0.3, 0.5 and 0.7·VDD in one ngspice process with `alter` | low_ghz, high_ghz, overlap_pct, local K_vco of every band, kvco_spread_pct, ring_cpu_s | 38 to 62 s |
| model | the whole top's impedance at VCTRL, ring, detector curve, timing, divider, window comparator, preset and dead-zone fits at the corner, cocotb cold starts at N = 18, 20, 22 with the RTL, sampled loop gain at six states, ISF and `.noise` jitter estimate | bandwidth_mhz, phase_margin_deg, crossover_mhz, zone_margin_ps, jitter_ps, snr_penalty_db, cold_lock_us, model_cpu_s | 266 to 338 s |
| gain | the model bench without the jitter estimate, for the crossings' rows and the filter fault | bandwidth_mhz, phase_margin_deg, crossover_mhz, zone_margin_ps, cold_lock_us, gain_cpu_s | 207 to 220 s |
| loop | the model's fits and cold start; two transistor set-up runs with the off units' plates at two levels; the settling run (behavioural oscillator and divider) at N = 20 from a 127 to 141 ps error for 1.2 times the model's settling and 11 more cycles, then a 25 ps reference step and 16 cycles, compared with the model; ten cycles of the whole transistor loop from the corrected preset | from the settling run: start_error_ps, lock_freq_ppm, lock_wander_ps, fll_pulses, sampling_error_ps, vctrl_start_v, step_error_pct (pull-in and step); from the ten cycles: division ratios, fll_pulses, power_mw, refd_div_skew_ps; zone_margin_ps from the fits and from each of the ten cycles' skews; loop_cpu_s | 1072 to 1235 s |
| spur | at ss: the ring's lock band and K_vco; a run of the whole ring with and without one aperture for the sampler's phase kick; the sampler and pump bench with pulser, filter, vcmon and dzpump, RING driven by one ring stage at the ring's period and edge rate, searched to the detector's lock point, and two reference periods of VCTRL (rectangular window, 25 MHz bins) | ref_spur_dbc, its ripple and kick shares, kvco_mhz_v, kick_mrad, spur_cpu_s | 94 s |
| helper | the whole top on transistors in the logic's release and FLL states at N = 20, SSPD pump off: ring fit for the band, the loop bench's two set-up runs for the 1.0 GHz VCTRL, one calibration release, then 40 helper cycles from a release with the first DIV at +450 and at −450 ps from REFD | start_skew_ps, quiet_run, helper_cpu_s | 2804 s at tt |
| logic | Icarus reset test, Yosys synthesis and the cocotb cases around the model, no corner | failures, unknown_outputs, logic_cells, logic_cpu_s | 22 s |
| divcount | divider driven by the ring at its slowest and fastest bands, every N and the ÷8 tap | count_errors, divcount_cpu_s | 81 to 84 s |
| sampler (`signoff/sampler.toml`) | the extracted sampler alone, its input stepped by 100 mV in mid-aperture through a ring stage's 2.7 kΩ, its pair loaded by the pump | tau_ps (rising and falling), hold_ff, sampler_cpu_s | 6 to 9 s |

The CI run of commit e3f0f9a (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-24) passed all 589 pytest tests. `signoff run signoff/sampler.toml` ended with SIGNOFF PASS: DRC, LVS, extraction, `sampler_tau` at the three corners and the layout fault. `signoff run signoff/sspll.toml` ended with SIGNOFF OPEN: lock passed, spec passed 36 of 44 items with every failing item on `signoff/pending`, and all three faults were caught. `.ci/run` printed `CI CPU: 147.3 CPU-minutes (145.9 user, 1.4 system)`, within the 200 of SSPLL architecture, section 10, in 56 minutes on 8 cores; the benches' own figures sum to 142.9 CPU-minutes (`doc/cpu.rst`). The CPU column of the bench table is from that run; the loop bench's transistor runs now keep only the vectors they write, and the loop and model benches are within their 25 and 6 CPU-minutes a corner of SSPLL architecture, section 10 (1235 and 338 CPU-s at ff, their worst). The row figures not named as that run's come from the CI run of commit 28a7468 (512 tests, 132.6 CPU-minutes).

The block and review benches (detector, pump, refd, sampler, deadzone, leakage, pfd, bankdrv, vcmon, settle, noise, bankgate, divider, divfast, bias, clkbuf, spurnovcmon) are in `signoff/sspll.toml` with no row reading them, and `make review` runs the quick ones at one corner. Their figures, with the runs that made them, are in the block notes in `doc/notes/`.

The measurement code (`sspll/measure.py`, `sspll/waves.py`, `sspll/jitter.py`, `sspll/phasenoise.py`, `sspll/spur.py`, `sspll/loopgain.py`, the fits in `benches/fits/` and `tools/cpu_table.py`) has pytest tests with known answers, unequal values in both orders and garbled inputs. `tests/test_netlist.py` parses the top and every leaf and fails on any source or ideal element. Four planted faults, each a patch applied by `signoff run` to a copy, must fail a check: equal bank units (band_overlap), the filter resistor's last two segments in parallel (loop_bandwidth_gain, the gain bench at tt), an attempt timer restarted at every handover (logic_failures), and in the sampler's layout script the hold-side switch's output dropped onto a follower drain column (LVS). The review findings and their runs are in `doc/design_review.rst`, CI's CPU by bench in `doc/cpu.rst`, the crossings in `doc/crossings.rst`, the first cut's failures in `doc/failures.rst`, the sampler's layout in `doc/notes/sampler_layout.rst` and the spur bench in `doc/notes/spur.rst`.

The plots below are drawn by `tools/plot_tuning.py`, `tools/plot_phase_noise.py`, `tools/plot_lock.py` and `tools/plot_layout.py`: the first three from the tt folders of the CI run of commit 28a7468, the layout from the GDS of `make gds`. `make ring`, `make noise`, `make loop` and `make layout-plot` draw them again from their own runs.

![Sampler layout](doc/figures/sampler_layout.png)

![Tuning curves at tt](doc/figures/tuning_curves.png)

![Phase noise by source at tt](doc/figures/phase_noise.png)

![Lock transient at tt](doc/figures/lock_transient.png)
