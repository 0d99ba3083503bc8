# asaro-sampler

asaro-sampler is the sampling-clock PLL of a 1 GS/s 6-bit ADC on SKY130, at 1.8 V ±5% from −40 to 125 °C. A three-stage current-starved ring with a 16-band MIM bank is locked to a 50 MHz reference by a sub-sampling phase detector: the ring's own edge is sampled at each reference edge, so the divider is outside the locked path. A frequency-locked helper with a dead zone timed by replica ring stages pulls the ring into the detector's capture range and then stays silent. The control logic `sspll_ctrl` starts the loop, searches the band, calibrates the detector's gain, hands over to the detector and moves bands as the temperature drifts. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and an edge-by-edge model fitted from the block benches at each corner judges the loop's bandwidth, margin, jitter and cold start. This is the second cut of the core. The sampler's layout, the spur bench, the temperature ramp and the logic's flow are later work.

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

The table below gives every row of the specification with its limit, its figures at the corners it is judged at, where they come from and the run that made them. "CI" is `bash .ci/run` on a clean clone of commit f79050c with an empty HOME, on 2026-12-21, whose `signoff run` verdict is given in section 5. The commits after it touched documents, the lock plot, `signoff/pending`, a plot title in the Makefile, and the code of the loop and settling benches and the measurements without changing a deck or a figure: two helpers drawn out of repeated code, the settling top written in one pass (compared line by line with the one CI wrote), and unused code removed. pytest passed all 393 tests on the last commit. Transistor figures are from schematics with estimated wire loads, and no block is drawn yet. Corners are tt (tt_27c_1v80), ss (ss_125c_1v71) and ff (ff_n40c_1v89). A row marked pending is on `signoff/pending` with its reason.

| Row | Limit | Figures | From | Run |
|---|---|---|---|---|
| freq_low | ≤ 0.9 GHz | tt 0.516, ss 0.354, ff 0.798 | ring bench | CI |
| freq_high | ≥ 1.1 GHz | tt 1.687, ss 1.219, ff 2.433 | ring bench | CI |
| band_overlap | ≥ 3% | tt 11.60, ss 7.48, ff 13.57 | ring bench | CI |
| band_overlap_mismatch | ≥ 3%, 5 samples | 11.48 to 11.63 at tt | ring bench | CI |
| loop_bandwidth | 2 to 5 MHz | tt 2.88 to 3.19, ss 3.44 to 3.93, ff 2.66 to 2.87, six states each | model | CI |
| phase_margin | ≥ 50° | tt 59.0 to 59.6, ss 55.7 to 57.5, ff 58.9, six states each | model | CI |
| jitter | ≤ 9 ps | tt 3.19, ss 3.14, ff 2.98 | model, estimated | CI |
| jitter_stretch | ≤ 7 ps at tt | 3.19 | model, estimated | CI |
| snr_penalty | ≤ 1 dB | tt 0.106, ss 0.103, ff 0.093 | model, estimated | CI |
| cold_lock | ≤ 20 µs | tt 11.6 to 12.0, ss 11.8 to 12.8, ff 11.5 to 11.6 | model with the logic | CI |
| ramp_slips | 0 | pending: ramp bench not built | model with the logic | none |
| ref_spur | ≤ −35 dBc at ss | pending: spur bench not built | transistors | none |
| ref_spur_mismatch | ≤ −35 dBc at ss, 3 samples | pending: spur bench not built | transistors | none |
| lock_tt_start, lock_start | ≥ 100 ps | tt 143.3, ss 138.9, ff 147.6 | settling run: behavioural ring and divider, other blocks transistors | CI |
| lock_tt_freq, lock_freq | ≤ 100 ppm | tt 36.1, ss 15.8, ff 29.0 | settling run | CI |
| lock_tt_wander, lock_wander | ≤ 10 ps | tt 7.18, ss 2.81, ff 8.01 | settling run | CI |
| model_agreement | ≤ 20% | tt 17.0; pending: ss 31.4, ff 58.8 | model against the settling run | CI |
| power | ≤ 25 mW at tt | 7.26 mW | ten cycles of the whole transistor loop | CI |
| logic_failures | 0 | 0 | logic bench | CI |
| logic_unknowns | 0 | 0 | Icarus reset test | CI |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | pending: flow not built | OpenROAD | none |

The project's own rows in `signoff/sspll.toml` are listed below.

| Row | Limit | Figures | Run |
|---|---|---|---|
| freq_low_slow_cold, freq_high_slow_cold, band_overlap_slow_cold | ≤ 0.9 GHz, ≥ 1.1 GHz, ≥ 3% at ss, −40 °C, 1.71 V | 0.308, 1.170, 17.9 | CI |
| freq_low_fast_hot, freq_high_fast_hot, band_overlap_fast_hot | the same at ff, 125 °C, 1.89 V | 0.827, 2.333, 5.81 | CI |
| kvco_spread | ≤ 10% | tt 1.51, ss 4.52, ff 1.88, samples 1.39 to 2.79 | CI |
| divider_count_slow_cold, divider_count_fast_hot | 0 miscounts at ss, −40 °C, 1.71 V and ff, 125 °C, 1.71 V | 0, 0 | CI |
| fll_silent | 0 dead-zone pulses in the last 10 cycles | tt 0, ss 0, ff 0 in the settling run and in the ten transistor cycles | CI |

The whole transistor loop from a 130 ps error takes about 50 CPU-minutes a corner to settle (40 cycles at tt, outside CI: 26.1 ppm, 4.67 ps of wander), past the 30 minutes where the specification lets two runs serve in its place, so the loop bench makes those two runs and each figure names its run. The settling run keeps every block as transistors except the oscillator and the divider: an XSPICE oscillator at the ring bench's f(VCTRL), shaped to the ring node's own swing from a transistor set-up run, digital delays for the replica stages measured on the transistor replicas, and a counting divider released by the first REFD. Its top is written into the run folder from `spice/sspll.spice` by `benches/settle.py`; the IP's netlists hold no behavioural element. It gives the lock rows and the comparison. Ten reference cycles of the whole transistor loop, started near lock, then count 20 in every DIV period at every corner, fire no helper pulse, and step VCTRL up as the sampled edge comes later (12.0, 5.8 and 8.5 µV a ps at tt, ss and ff); they give the power. The lock rows are met at every corner and the comparison at tt. At ss and ff the model's detector curve gives too much charge at large errors, and the comparison stays pending. The transistor ring holds its edge 34 to 48 ps later against the sampling instant than the behavioural one, for a reason not found, and the ten cycles run 43 to 116 ppm off from their one set-up's correction; both are on the pending list. The attempts are recorded in `doc/notes/model.rst`, sections 3.5 to 3.7. The whole loop was also run once at each of the two crossings outside CI, with the bench before the plate preset (`doc/crossings.rst`). At ss, −40 °C, 1.71 V the model's bandwidth is 1.29 to 1.42 MHz, below 2 MHz, because the detector's slope there is 0.56 of tt's and the trim measures only K_vco.

## 3 Set-up

Two commands cover a fresh machine, from the repository's root. Both install the Python packages of `requirements.txt` on their first run.

| Command | What it does |
|---|---|
| `make loop` | the model's fits and cold start, then the specification's two loop runs at tt_27c_1v80 through `signoff sim`, printing the lock figures, and the settling run's lock transient as `doc/figures/lock_transient.png` |
| `make test` | what CI runs: pytest, then `signoff run` whole on each configuration in `signoff/`, then the open items of `signoff/pending` |

The project needs `signoff`, the sign-off command installed on the design machines, ngspice, Icarus Verilog and Yosys. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Debian and Python packages that the tests use and calls `make test`. `make ring` draws the tuning curves, `make noise` the phase noise by source, `make loop-whole` runs the whole transistor loop for 40 cycles at tt (about 50 CPU-minutes), and `make review` runs the block and review benches at one corner.

## 4 Blocks and ports

The leaf blocks follow SSPLL architecture, section 3. Each block's sizes and their reasons are in its netlist, and its second cut with the failures met is in `doc/notes/`.

| Block | Ports | Design |
|---|---|---|
| ring | VDD VSS VCTRL G0..G14 RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT | three starved stages of six cells, high_po resistors beside the starve devices for the fixed current, native V-to-I into a flipped-voltage-follower summing node, 15 MIM bank units a cell from 3.2 fF graded by 7.5%, replica stages for the dead zone and the pump pulse |
| bankdrv | VDD VSS IB_BANK T0..T14 SLOW G0..G14 | one slice a unit, fast drivers that hold every gate at rest, 12.5 nA slow legs only while a unit moves |
| refbuf | VDD VSS REF REFS VREF | four-inverter buffer, VREF from a self-biased copy of the divider's input inverter |
| pulser | VDD VSS REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD | 250 ps aperture, pump pulse timed by the replica stages, REFD through copies of the divider's input, clock load and retiming flop and of the sampler's lag |
| sampler | VDD VSS RING SMP SMPB VREF TAIL DP DN IB_SSPD | native follower on the ring node, 4 µm LVT switch onto about 10.5 fF of hold with no MIM, matched reference side, LVT PMOS pair |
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

The benches that rows read are listed below. Each is a command bench that works only through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes only in `$SIGNOFF_DIR`, runs one ngspice thread at a time and prints its CPU seconds.

| Bench | What it runs | Prints | CPU a run (CI) |
|---|---|---|---|
| ring | ring with sampler, refbuf, clkbuf and copies of the divider's input on its nodes, 16 bands at 0.3, 0.5 and 0.7·VDD in one ngspice process with `alter` | low_ghz, high_ghz, overlap_pct, local K_vco of every band, kvco_spread_pct, ring_cpu_s | 64 to 76 s |
| model | filter, ring, detector curve and dead-zone fits at the corner, cocotb cold starts at N = 18, 20, 22 with the RTL, loop gain at six states, ISF and `.noise` jitter estimate | bandwidth_mhz, phase_margin_deg, crossover_mhz, jitter_ps, snr_penalty_db, cold_lock_us, model_cpu_s | 265 to 324 s |
| loop | the model's fits and cold start; a transistor set-up run with the off units' plates preset; the settling run (behavioural oscillator and divider) at N = 20 from a 139 to 148 ps error for 1.5 times the model's settling and 11 more cycles, compared with the model; ten cycles of the whole transistor loop from the corrected preset | from the settling run: start_error_ps, lock_freq_ppm, lock_wander_ps, fll_pulses, sampling_error_ps, vctrl_start_v, step_error_pct; from the ten cycles: division ratios, fll_pulses, power_mw, refd_div_skew_ps; loop_cpu_s | 1660 to 1937 s |
| logic | Icarus reset test, Yosys synthesis and the cocotb cases around the model, no corner | failures, unknown_outputs, logic_cells, logic_cpu_s | 31.4 s |
| divcount | divider driven by the ring at its slowest and fastest bands, every N and the ÷8 tap | count_errors, divcount_cpu_s | 150 to 153 s |

The loop bench is over its 25 CPU-minutes of SSPLL architecture, section 10, at every corner, and is on the pending list. The model bench is within its 6 in this CI run; in the CI run of commit d36d434, on the same code, it took 337 to 445 s, so its time varies with the machine's load by about a third.

The CI run of commit f79050c passed all 393 pytest tests and ended `signoff run` with SIGNOFF OPEN: lock passed, spec passed 28 of 35 items with every failing item on `signoff/pending`, and all three faults were caught. It took 147.2 CPU-minutes (145.8 user, 1.3 system) and 46 minutes 27 seconds on 8 cores, with the spec checks at 2021 s and the faults at 747 s of wall time.

The block and review benches (detector, pump, refd, sampler, deadzone, leakage, pfd, bankdrv, vcmon, settle, noise, bankgate, divider, divfast, bias, clkbuf) are in `signoff/sspll.toml` with no row reading them, and `make review` runs the quick ones at one corner. Their figures, with the runs that made them, are in the block notes in `doc/notes/`.

The measurement code (`sspll/measure.py`, `sspll/waves.py`, `sspll/jitter.py`, `sspll/phasenoise.py` and the fits in `benches/fits/`) has pytest tests with known answers, unequal values in both orders and garbled inputs. `tests/test_netlist.py` parses the top and every leaf and fails on any source or ideal element. Three planted faults, each a patch applied by `signoff run` to a copy, must fail a row: equal bank units (band_overlap), the filter resistor's last two segments in parallel (loop_bandwidth) and an attempt timer restarted at every handover (logic_failures). The review findings and their runs are in `doc/design_review.rst`, the crossings in `doc/crossings.rst`, and the first cut's failures in `doc/failures.rst`.

The plots below are drawn by `tools/plot_tuning.py`, `tools/plot_phase_noise.py` and `tools/plot_lock.py` from the tt folders of CI runs: the tuning curves and phase noise from that of commit d36d434, whose ring and model benches gave the same figures as f79050c's, and the lock transient from the settling run of f79050c. `make ring`, `make noise` and `make loop` draw them again from their own runs.

![Tuning curves at tt](doc/figures/tuning_curves.png)

![Phase noise by source at tt](doc/figures/phase_noise.png)

![Lock transient at tt](doc/figures/lock_transient.png)
