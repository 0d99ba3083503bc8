# asaro-sampler

asaro-sampler is the sampling-clock PLL of a 1 GS/s 6-bit ADC on SKY130, at 1.8 V ±5% from −40 to 125 °C. A three-stage current-starved ring with a 16-band MIM bank is locked to a 50 MHz reference by a sub-sampling phase detector: the ring's own edge is sampled at each reference edge, so the divider is outside the locked path. A frequency-locked helper with a dead zone timed by replica ring stages pulls the ring into the detector's capture range and then stays silent. The control logic `sspll_ctrl` starts the loop, searches the band, calibrates the detector's gain, hands over to the detector and moves bands as the temperature drifts. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and an edge-by-edge model fitted from the block benches at each corner judges the loop's bandwidth, margin, jitter and cold start. The sampler, which sets the loop's sampling instant, is drawn in Magic from the kit's device generators, and every bench simulates its extracted netlist. The temperature ramp, the logic's OpenROAD flow and the datasheet are later work.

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

The table below gives every row of the specification with its limit, its figures at the corners it is judged at, where they come from and the run that made them. "CI" is `bash .ci/run` on a clean clone of commit 83c0cd9 with an empty HOME, on 2026-12-21, whose `signoff run` verdicts are given in section 5. The commits after it changed documents and `signoff/pending` only. Transistor figures are from the sampler's extracted layout (capacitance only) and the other blocks' schematics with estimated wire loads. Corners are tt (tt_27c_1v80), ss (ss_125c_1v71) and ff (ff_n40c_1v89). A row marked pending is on `signoff/pending` with its reason.

| Row | Limit | Figures | From | Run |
|---|---|---|---|---|
| freq_low | ≤ 0.9 GHz | tt 0.515, ss 0.353, ff 0.797 | ring bench | CI |
| freq_high | ≥ 1.1 GHz | tt 1.683, ss 1.216, ff 2.427 | ring bench | CI |
| band_overlap | ≥ 3% | tt 11.61, ss 7.45, ff 13.58 | ring bench | CI |
| band_overlap_mismatch | ≥ 3%, 5 samples | 11.52 to 11.65 at tt | ring bench | CI |
| loop_bandwidth | 2 to 5 MHz | tt 2.79 to 3.08, ss 3.26 to 3.61, ff 2.38 to 2.56, six states each | model | CI |
| phase_margin | ≥ 50° | tt 59.4 to 59.9, ss 56.8 to 58.0, ff 59.1 to 59.3, six states each | model | CI |
| jitter | ≤ 9 ps | tt 3.23, ss 3.22, ff 3.15 | model, estimated | CI |
| jitter_stretch | ≤ 7 ps at tt | 3.23 | model, estimated | CI |
| snr_penalty | ≤ 1 dB | tt 0.108, ss 0.108, ff 0.103 | model, estimated | CI |
| cold_lock | ≤ 20 µs | tt 11.7 to 12.5, ss 11.9 to 12.6, ff 11.6 to 12.1 | model with the logic | CI |
| ramp_slips | 0 | pending: ramp bench not built | model with the logic | none |
| ref_spur | ≤ −35 dBc at ss | −54.78 (VCTRL ripple −63.55, sampler's kick −58.71) | spur bench: sampler and pump bench, ring's measured gain | CI |
| ref_spur_mismatch | ≤ −35 dBc at ss, 3 samples | pending: no sample has a lock point of the detector, because the pump's charge keeps one sign over the whole period | spur bench | CI |
| lock_tt_start, lock_start | ≥ 100 ps | tt 137.8, ss 137.3, ff 140.2 | settling run: behavioural ring and divider, other blocks transistors | CI |
| lock_tt_freq, lock_freq | ≤ 100 ppm | tt 28.3, ss 30.6, ff 51.9 | settling run | CI |
| lock_tt_wander, lock_wander | ≤ 10 ps | tt 5.39, ss 4.57, ff 9.40 | settling run | CI |
| model_agreement | ≤ 20% | tt 19.74, ff 13.06; pending: ss 30.18 | model against the settling run | CI |
| power | ≤ 25 mW at tt | 7.32 mW | ten cycles of the whole transistor loop | CI |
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
| fll_silent | 0 dead-zone pulses in the last 10 cycles | tt 0, ss 0, ff 0 in the settling run and in the ten transistor cycles | CI |

The whole transistor loop from a 130 ps error takes about 50 CPU-minutes a corner to settle (40 cycles at tt on the schematic sampler, outside CI: 26.1 ppm, 4.67 ps of wander), past the 30 minutes where the specification lets two runs serve in its place, so the loop bench makes those two runs and each figure names its run. The settling run keeps every block as transistors except the oscillator and the divider: an XSPICE oscillator at the ring bench's f(VCTRL), shaped to the ring node's own swing from a transistor set-up run, digital delays for the replica stages measured on the transistor replicas, and a counting divider released by the first REFD. Its top is written into the run folder from `spice/sspll.spice` by `benches/settle.py`; the IP's netlists hold no behavioural element. It gives the lock rows and the comparison. Ten reference cycles of the whole transistor loop, started near lock, then count 20 in every DIV period at every corner, fire no helper pulse, and step VCTRL up as the sampled edge comes later (13.0, 5.3 and 5.9 µV a ps at tt, ss and ff); they give the power. The lock rows are met at every corner on the extracted sampler, and the comparison at tt and ff. At ff the wander of 9.40 ps is 0.6 ps inside its row, because the settling run ends while the edge still swings through the loop's last overshoot. At ss the model's detector curve gives too much charge at large errors, and the comparison stays pending. The transistor ring holds its edge 32 to 50 ps later against the sampling instant than the behavioural one, for a reason not found, and the ten cycles run 42 to 122 ppm off from their one set-up's correction; both are on the pending list. The attempts are recorded in `doc/notes/model.rst`, sections 3.5 to 3.7, and the loop on the extracted sampler in `doc/notes/sampler_layout.rst`, section 7. At ss, −40 °C, 1.71 V the model's bandwidth was 1.29 to 1.42 MHz on the schematic sampler, below 2 MHz, because the detector's slope there is 0.56 of tt's and the trim measures only K_vco.

The reference spur is met with 20 dB to spare at the nominal slow corner, where the sampler's phase kick (an edge 1.16 ps early) sets most of it, and the run without the window comparators gives −54.72 dBc (`make spur-novcmon`). In the three mismatch samples the pump's output units leave a charge of about +6, −36 and +11 fC a cycle at every phase, so the detector has no lock point there. This is a finding on the pump, recorded in `doc/notes/spur.rst`, section 4.2, and on the pending list.

## 3 Set-up

Two commands cover a fresh machine, from the repository's root. Both install the Python packages of `requirements.txt` on their first run.

| Command | What it does |
|---|---|
| `make loop` | the model's fits and cold start, then the specification's two loop runs at tt_27c_1v80 through `signoff sim`, printing the lock figures, and the settling run's lock transient as `doc/figures/lock_transient.png` |
| `make test` | what CI runs: pytest, then `signoff run` whole on each configuration in `signoff/`, then the open items of `signoff/pending` |

The project needs `signoff`, the sign-off command installed on the design machines, ngspice, Icarus Verilog, Yosys, Magic, KLayout and netgen, and the kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Debian and Python packages that the tests use and calls `make test`. `make gds` writes the sampler's GDS from `layout/sampler.tcl` (every target that simulates runs it first, since the benches use the extracted sampler, and no GDS is committed), `make layout-plot` draws the layout below, `make ring` draws the tuning curves, `make noise` the phase noise by source, `make spur-novcmon` runs the spur bench at ss_125c_1v71 without the window comparators, `make loop-whole` runs the whole transistor loop for 40 cycles at tt (about 50 CPU-minutes), and `make review` runs the block and review benches at one corner.

## 4 Blocks and ports

The leaf blocks follow SSPLL architecture, section 3. Each block's sizes and their reasons are in its netlist, and its second cut with the failures met is in `doc/notes/`.

| Block | Ports | Design |
|---|---|---|
| ring | VDD VSS VCTRL G0..G14 RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT | three starved stages of six cells, high_po resistors beside the starve devices for the fixed current, native V-to-I into a flipped-voltage-follower summing node, 15 MIM bank units a cell from 3.2 fF graded by 7.5%, replica stages for the dead zone and the pump pulse |
| bankdrv | VDD VSS IB_BANK T0..T14 SLOW G0..G14 | one slice a unit, fast drivers that hold every gate at rest, 12.5 nA slow legs only while a unit moves |
| refbuf | VDD VSS REF REFS VREF | four-inverter buffer, VREF from a self-biased copy of the divider's input inverter |
| pulser | VDD VSS REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD | 250 ps aperture, pump pulse timed by the replica stages, REFD through copies of the divider's input, clock load and retiming flop and of the sampler's lag |
| sampler | VDD VSS RING SMP SMPB VREF TAIL DP DN IB_SSPD | drawn: native follower on the ring node, 4 µm LVT switch onto 9.3 to 10.0 fF of hold (extracted) with no MIM, matched reference side, LVT PMOS pair, 35 fF MIM on the sinks' bias |
| pump | VDD VSS IB_SSPD TAIL DP DN PMP PMPB EN TRIM0..TRIM5 VCTRL | folded transconductor, tail from its own constant-gm core, 0 to 63 output units in binary-weighted groups |
| filter | VCTRL VC1 VSS | 18.7 kΩ high_po in four segments, 24 pF and 0.7 pF MIM |
| divider | VDD VSS RING P0..P3 CNT_EN RSTB REFD DIV DIV8 | input inverters, four TSPC ÷2/3 cells, reset released on REFD, first DIV on the ring edge nearest the next REFD, retiming flop, gated ÷8 tap |
| pfd | VDD VSS REFD DIV EN DZU_IN DZU_OUT DZD_IN DZD_OUT UPZ DNZ | two flops with delayed reset, UP-only and DN-only outputs gated by the replica stages |
| dzpump | VDD VSS IB_FLL UPZ DNZ EN VCTRL | helper pump sized at the highest trim, leakage onto VCTRL under 2 nA at 125 °C |
| bias | VDD VSS EN IB_SSPD IB_FLL IB_BANK | beta multiplier on the filter's resistor type, start-up, 10 µA sinks |
| vcmon | VDD VSS REFS VCTRL VC1 PRE_EN PRE_MID PRE_LO PRE_HI VHI VLO | two StrongARM comparators behind separate RC isolations, 620 Ω preset ladder driving VCTRL and VC1 |
| clkbuf | VDD VSS RING CLK_OUT | four tapered inverters into 100 fF |

The logic is in `rtl/` (`sspll_ctrl.sv` with its trim rule, synchronisers and package). Its ports, registers and sequence are in `doc/notes/logic.rst`.

## 5 Verification

The benches that rows read are listed below. Each is a command bench that works only through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes only in `$SIGNOFF_DIR`, runs one ngspice thread at a time and prints its CPU seconds. In `signoff/sspll.toml` the sampler has its `layout` key, so every bench simulates its extracted netlist.

| Bench | What it runs | Prints | CPU a run (CI) |
|---|---|---|---|
| ring | ring with sampler, refbuf, clkbuf and copies of the divider's input on its nodes, 16 bands at 0.3, 0.5 and 0.7·VDD in one ngspice process with `alter` | low_ghz, high_ghz, overlap_pct, local K_vco of every band, kvco_spread_pct, ring_cpu_s | 94 to 117 s |
| model | filter, ring, detector curve and dead-zone fits at the corner, cocotb cold starts at N = 18, 20, 22 with the RTL, loop gain at six states, ISF and `.noise` jitter estimate | bandwidth_mhz, phase_margin_deg, crossover_mhz, jitter_ps, snr_penalty_db, cold_lock_us, model_cpu_s | 343 to 445 s |
| loop | the model's fits and cold start; a transistor set-up run with the off units' plates preset; the settling run (behavioural oscillator and divider) at N = 20 from a 137 to 140 ps error for 1.5 times the model's settling and 11 more cycles, compared with the model; ten cycles of the whole transistor loop from the corrected preset | from the settling run: start_error_ps, lock_freq_ppm, lock_wander_ps, fll_pulses, sampling_error_ps, vctrl_start_v, step_error_pct; from the ten cycles: division ratios, fll_pulses, power_mw, refd_div_skew_ps; loop_cpu_s | 1917 to 2410 s |
| spur | at ss: the ring's lock band and K_vco; a run of the whole ring with and without one aperture for the sampler's phase kick; the sampler and pump bench with pulser, filter, vcmon and dzpump, RING driven by one ring stage at the ring's period and edge rate, searched to the detector's lock point, and two reference periods of VCTRL (rectangular window, 25 MHz bins) | ref_spur_dbc, its ripple and kick shares, kvco_mhz_v, kick_mrad, spur_cpu_s | 147 s |
| logic | Icarus reset test, Yosys synthesis and the cocotb cases around the model, no corner | failures, unknown_outputs, logic_cells, logic_cpu_s | 40.7 s |
| divcount | divider driven by the ring at its slowest and fastest bands, every N and the ÷8 tap | count_errors, divcount_cpu_s | 191 to 213 s |
| sampler (`signoff/sampler.toml`) | the extracted sampler alone, its input stepped by 100 mV in mid-aperture through a ring stage's 2.7 kΩ, its pair loaded by the pump | tau_ps (rising and falling), hold_ff, sampler_cpu_s | 17 to 19 s |

The loop bench is over its 25 CPU-minutes of SSPLL architecture, section 10, at every corner, and the model bench over its 6 at tt and ff, and both are on the pending list. The extracted sampler makes the ring bench about a fifth slower than the schematic one (88 to 89 against 69 to 79 CPU-s at tt, design runs of 2026-12-21), and the rest of the rise against the CI run of commit f79050c is the machine's load, which has varied by a third between CI runs.

The CI run of commit 83c0cd9 passed all 421 pytest tests. `signoff run signoff/sampler.toml` ended with SIGNOFF PASS: DRC, LVS, extraction, `sampler_tau` at the three corners and the layout fault. `signoff run signoff/sspll.toml` ended with SIGNOFF OPEN: lock passed, spec passed 29 of 35 items with every failing item on `signoff/pending`, and all three faults were caught. It took 187.9 CPU-minutes (186.1 user, 1.8 system) and 58 minutes 2 seconds on 8 cores, with the spec checks at 2680 s and the faults at 746 s of wall time. That is within the 200 CPU-minutes of SSPLL architecture, section 10, before the ramp and flow benches.

The block and review benches (detector, pump, refd, sampler, deadzone, leakage, pfd, bankdrv, vcmon, settle, noise, bankgate, divider, divfast, bias, clkbuf, spurnovcmon) are in `signoff/sspll.toml` with no row reading them, and `make review` runs the quick ones at one corner. Their figures, with the runs that made them, are in the block notes in `doc/notes/`.

The measurement code (`sspll/measure.py`, `sspll/waves.py`, `sspll/jitter.py`, `sspll/phasenoise.py`, `sspll/spur.py` and the fits in `benches/fits/`) has pytest tests with known answers, unequal values in both orders and garbled inputs. `tests/test_netlist.py` parses the top and every leaf and fails on any source or ideal element. Four planted faults, each a patch applied by `signoff run` to a copy, must fail a check: equal bank units (band_overlap), the filter resistor's last two segments in parallel (loop_bandwidth), an attempt timer restarted at every handover (logic_failures), and in the sampler's layout script the hold-side switch's output dropped onto a follower drain column (LVS). The review findings and their runs are in `doc/design_review.rst`, the crossings in `doc/crossings.rst`, the first cut's failures in `doc/failures.rst`, the sampler's layout in `doc/notes/sampler_layout.rst` and the spur bench in `doc/notes/spur.rst`.

The plots below are drawn by `tools/plot_tuning.py`, `tools/plot_phase_noise.py`, `tools/plot_lock.py` and `tools/plot_layout.py`: the first three from the tt folders of the CI run of commit 83c0cd9, the layout from the GDS of `make gds`. `make ring`, `make noise`, `make loop` and `make layout-plot` draw them again from their own runs.

![Sampler layout](doc/figures/sampler_layout.png)

![Tuning curves at tt](doc/figures/tuning_curves.png)

![Phase noise by source at tt](doc/figures/phase_noise.png)

![Lock transient at tt](doc/figures/lock_transient.png)
