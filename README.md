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

RESULTS

## 3 Set-up

Two commands cover a fresh machine, from the repository's root. Both install the Python packages of `requirements.txt` on their first run.

| Command | What it does |
|---|---|
| `make loop` | the model's fits and cold start, then the closed transistor loop at tt_27c_1v80 through `signoff sim`, printing the lock figures, and the lock transient as `doc/figures/lock_transient.png` |
| `make test` | what CI runs: pytest, then `signoff run` whole on each configuration in `signoff/`, then the open items of `signoff/pending` |

The project needs `signoff`, the sign-off command installed on the design machines, ngspice, Icarus Verilog and Yosys. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stay in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Debian and Python packages that the tests use and calls `make test`. `make ring` draws the tuning curves, `make noise` the phase noise by source, and `make review` runs the block and review benches at one corner.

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

BENCHES

The block and review benches (detector, pump, refd, sampler, deadzone, leakage, pfd, bankdrv, vcmon, settle, noise, bankgate, divider, divfast, bias, clkbuf) are in `signoff/sspll.toml` with no row reading them, and `make review` runs the quick ones at one corner. Their figures, with the runs that made them, are in the block notes in `doc/notes/`.

The measurement code (`sspll/measure.py`, `sspll/waves.py`, `sspll/jitter.py`, `sspll/phasenoise.py` and the fits in `benches/fits/`) has pytest tests with known answers, unequal values in both orders and garbled inputs. `tests/test_netlist.py` parses the top and every leaf and fails on any source or ideal element. Three planted faults, each a patch applied by `signoff run` to a copy, must fail a row: equal bank units (band_overlap), the filter resistor's last two segments in parallel (loop_bandwidth) and an attempt timer restarted at every handover (logic_failures). The review findings and their runs are in `doc/design_review.rst`, the crossings in `doc/crossings.rst`, and the first cut's failures in `doc/failures.rst`.
