# asaro-sampler

asaro-sampler is the sampling-clock PLL of a 1 GS/s 6-bit ADC on SKY130, at 1.8 V ±5% from −40 to 125 °C. A three-stage current-starved ring with a 16-band MIM bank is locked to a 50 MHz reference by a sub-sampling phase detector: the ring's own edge is sampled at each reference edge, so the divider is outside the locked path. A frequency-locked helper with a dead zone timed by replica ring stages pulls the ring into the detector's capture range and then stays silent. Every analog block is a hand-written SPICE subcircuit on the kit's devices. This first cut closes the whole loop on transistors and locks it from a 180 to 200 ps start at the typical, slow and fast corners; the control logic, the behavioural model and the sampler's layout are later work.

## 1 Block diagram

```
 REF ── refbuf ─ REFS ─ pulser ─ SMP,PMP ─┐        VREF (refbuf)
                          └─ REFD ─┐      ▼          ▼
          RING ───────────────────────► sampler ── pump ──┐
            ▲      divider ◄── RING    │                  ├── VCTRL ── filter (VC1)
            │        │ DIV, DIV8      pfd ◄── REFD        │     ├── vcmon ── VHI,VLO
          ring ◄─ bankdrv ◄─ T0..T14   └─ UPZ,DNZ ─ dzpump┘     └── ring ── clkbuf ── CLK_OUT (100 fF)
 bias ── IB_SSPD, IB_FLL, IB_BANK ──► pump, dzpump, bankdrv
```

The top `spice/sspll.spice` instantiates the thirteen leaf blocks and holds no source or ideal element. The logic's outputs are ports of the top, which benches drive as preset levels.

## 2 Results

The table below gives every row of the specification with its limit, the worst figure over the corners it is judged at, where the figure comes from and the run that made it. "In CI" means `bash .ci/run` on a clean clone of the repository with an empty HOME, run on 2026-12-20 before the last edits, which touched documents, had the reader's tests write their ngspice tables at test time and made the ring bench compute its overlaps once (pytest rerun afterwards: 86 passed). Its `signoff run` verdict was SIGNOFF OPEN, with every failing item on the pending list. All transistor figures are from schematics with estimated wire loads; no layout exists yet.

| Row | Limit | Figure | From | Run |
|---|---|---|---|---|
| freq_low | ≤ 0.9 GHz | 0.863 GHz (ff; tt 0.609, ss 0.464) | transistors, schematic | ring bench in CI |
| freq_high | ≥ 1.1 GHz | 1.164 GHz (ss; tt 1.483, ff 1.993) | transistors, schematic | ring bench in CI |
| band_overlap | ≥ 3% | 5.80% (ss; tt 10.34, ff 13.74) | transistors, schematic | ring bench in CI |
| band_overlap_mismatch | ≥ 3%, 5 samples | 9.97% (worst of 5 samples at tt) | transistors, schematic | ring bench with mismatch in CI |
| loop_bandwidth | 2 to 5 MHz | pending: model not built | model | none |
| phase_margin | ≥ 50° | pending: model not built | model | none |
| jitter | ≤ 9 ps | pending: model not built | model, estimated | none |
| jitter_stretch | ≤ 7 ps at tt | pending: model not built | model, estimated | none |
| snr_penalty | ≤ 1 dB | pending: library and model not built | model, estimated | none |
| cold_lock | ≤ 20 µs | pending: logic and model not built | model | none |
| ramp_slips | 0 | pending: ramp bench not built | model | none |
| ref_spur | ≤ −35 dBc at ss | pending: spur bench not built | transistors | none |
| ref_spur_mismatch | ≤ −35 dBc at ss, 3 samples | pending: spur bench not built | transistors | none |
| lock_tt_start | ≥ 100 ps at tt | 202.3 ps | transistors, schematic | loop bench in CI |
| lock_tt_freq | ≤ 100 ppm at tt | 8.31 ppm | transistors, schematic | loop bench in CI |
| lock_tt_wander | ≤ 10 ps at tt | 1.49 ps | transistors, schematic | loop bench in CI |
| lock_start | ≥ 100 ps | 179.3 ps (ff; tt 202.3, ss 201.4, ff 179.3) | transistors, schematic | loop bench in CI |
| lock_freq | ≤ 100 ppm | 8.31 ppm (tt; tt 8.31, ss 6.75, ff 2.54) | transistors, schematic | loop bench in CI |
| lock_wander | ≤ 10 ps | 1.49 ps (tt; tt 1.49, ss 1.23, ff 0.50) | transistors, schematic | loop bench in CI |
| model_agreement | ≤ 20% | pending: model not built | model against transistors | none |
| power | ≤ 25 mW at tt | 2.90 mW | transistors, schematic | loop bench in CI |
| logic_failures | 0 | pending: logic not built | logic bench | none |
| logic_unknowns | 0 | pending: logic not built | Icarus | none |
| flow_setup_slack | ≥ 0 ns | pending: flow not built | OpenROAD | none |
| flow_hold_slack | ≥ 0 ns | pending: flow not built | OpenROAD | none |
| flow_violations | 0 | pending: flow not built | OpenROAD | none |

## 3 Set-up

Two commands cover a fresh machine, from the repository's root with the shared lock folder beside it, after `python3 -m pip install -r requirements.txt`:

| command | what it does |
|---|---|
| `make loop` | the closed transistor loop at tt_27c_1v80 through `signoff sim`, printing the lock figures, and the lock transient as `doc/figures/lock_transient.png` |
| `make test` | what CI runs: pytest, then `signoff run` whole on each configuration in `signoff/`, then the open items of `signoff/pending` |

The project needs `signoff`, the sign-off command installed on the design machines, and ngspice. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Debian and Python packages the tests use (`requirements.txt`) and calls `make test`. `make ring` draws the tuning curves, and `make review` runs the block and review benches at one corner.

## 4 Blocks and ports

The leaf blocks follow SSPLL architecture, section 3, with the changes listed after the table.

| Block | Ports | Design |
|---|---|---|
| ring | VDD VSS VCTRL G0..G14 RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT | three starved stages (PMOS 48/0.3, NMOS 16/0.3 starve devices), V-to-I with 6.5 kΩ degeneration and a 4.5 kΩ fixed leg, 15 MIM units per node from 3.36 fF growing by 6%, two single and four chained replica stages with bank copies |
| bankdrv | VDD VSS IB_BANK T0..T14 SLOW G0..G14 | one slice per unit, fast bypass, 12.5 nA slow legs into 0.8 pF |
| refbuf | VDD VSS REF REFS VREF | four-inverter buffer, VREF from a self-biased copy of the divider's INV1 with 0.8 pF |
| pulser | VDD VSS REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD | 250 ps aperture, pump pulse timed by the four replica stages, REFD through copies of INV1, INV2, the divider's clock load and its retiming flop |
| sampler | VDD VSS RING SMP SMPB VREF TAIL DP DN | CMOS switch, 25 fF hold, LVT pair 2/1 µm |
| pump | VDD VSS IB_SSPD TAIL DP DN PMP PMPB EN TRIM0 TRIM1 TRIM2 VCTRL | 80 µA tail, 20-unit diode loads, output of 3 + TRIM units with pulsed sources |
| filter | VCTRL VC1 VSS | 18.7 kΩ high-poly, 24 pF and 0.7 pF MIM |
| divider | VDD VSS RING P0..P3 CNT_EN DIV DIV8 | fixed INV1/INV2 input stage, four TSPC ÷2/3 cells, dfrtp_1 retiming, gated ÷8 tap |
| pfd | VDD VSS REFD DIV EN DZU_IN DZU_OUT DZD_IN DZD_OUT UPZ DNZ | two dfrtp_1 with delayed reset, UP-only and DN-only gated by the replica stage |
| dzpump | VDD VSS IB_FLL UPZ DNZ EN VCTRL | 70 µA up and down, source-switched mirrors |
| bias | VDD VSS EN IB_SSPD IB_FLL IB_BANK | beta multiplier on the filter's resistor type, start-up, 10 µA sinks |
| vcmon | VDD VSS REFS VCTRL VC1 PRE_EN PRE_MID PRE_LO PRE_HI VHI VLO | two StrongARM comparators behind separate RC isolations, 620 Ω preset ladder |
| clkbuf | VDD VSS RING CLK_OUT | four tapered inverters into 100 fF |

The first cut changes that section's table in three places:

- `filter` and `vcmon` gain the port VC1, the node between R and C1. A preset through the 18.7 kΩ resistor alone would settle C1 with a 450 ns time constant, far beyond the search's four cycles.
- The pump's trim adds output units, 3 + code of 20, so its eight steps are linear in units rather than steps of 2^(1/4).
- A replica stage's input is a ring stage's gate, about 20 fF, and is driven by a `buf_4`.

## 5 Verification

The benches are listed below. `ring` and `loop` are command benches that work only through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and write only in `$SIGNOFF_DIR`. The others are plain decks run by `make review`.

| Bench | What it runs | Prints | CPU a run |
|---|---|---|---|
| ring | ring with sampler, pump, refbuf, divider and clkbuf on its nodes, 16 bands at 0.3, 0.5 and 0.7 VDD in one ngspice process with `alter` | low_ghz, high_ghz, overlap_pct, every adjacent overlap, kvco_mhz_per_v, ring_cpu_s | 372 to 511 s (CI) |
| loop | ring sweep, band pick, a 32 ns set-up run with the pumps off that phases REF, then the whole transistor loop for 1.5 µs with trap and a 20 ps step | start_error_ps, lock_freq_ppm, lock_wander_ps, power_mw, refd_div_skew_ps, loop_cpu_s | 3301 to 3938 s (CI) |
| divider | divider alone, N = 18 to 22 and a frequency sweep | division ratios, fmax_ghz, power_mw | 98 to 145 s |
| divfast | divider driven by the ring at band 0 and 0.7 VDD | ring_ghz, division ratios | 216 to 235 s |
| pfd | pfd and dzpump with a stand-in replica stage | zone edges, pump current, leakage | 137 to 155 s |
| deadzone | pfd and dzpump with the ring's own replica stages | zone edges, stage delay, charge | about 230 s |
| bias | bias with diode loads | currents, start-up, gm times R | about 20 s |
| vcmon | comparators and presets with the filter | settling, thresholds, kick, leakage | about 15 min |
| clkbuf, bankdrv | each block with its loads | edges, duty, power; settling, slow ramp | under 3 min |
| bankgate | ring frequency against one bank gate | gate_lo_v, gate_hi_v, peak_slope_ratio | 110 to 220 s |

CI runs `ring` and `loop`, which the rows read, at the three corners and `ring` on five mismatch samples; `make review` runs the others at one corner. The CPU figures of the other benches are those of their design runs with `signoff sim` at tt, ss and ff on 2026-12-20, which `make review` repeats.

The measurement code (`sspll/measure.py`, `sspll/waves.py`) has pytest tests with known answers, unequal values in both orders and garbled inputs. `tests/test_netlist.py` parses the top and every leaf and fails on any source or ideal element. The review findings and their runs are in `doc/design_review.rst`, the failures met on the way in `doc/failures.rst` and the order in which the loop was closed in `doc/closing.rst`.
