# =============================================================================
# harness.py    Loop model closed around sspll_ctrl in cocotb
# =============================================================================
import random

from sspll.model import Controls, Loop

from checks import FIELDS, decode, thermometer_code

EDGES     = 8
PULSES    = 4
HEADER    = 16


class HarnessError(RuntimeError):
    pass


class Harness:
    """Steps the model once per ref_clk edge with the logic's outputs held,
    and plays the cycle's DIV8 edges, dead-zone pulses and comparator levels
    back into the simulation."""

    def __init__(self, dut, params, seed=1, scale=1.0):
        self.dut = dut
        self.params = params
        rng = random.Random(seed)
        self.loop = Loop(params, n_div=20, band=8, vctrl=0.0,
                         phase_error_s=rng.uniform(-0.5, 0.5) * 1e-9,
                         divider_running=False)
        self.loop.scale = scale
        self.cycle = -1
        self.toggle = 0
        self.outputs = []
        self.model = []
        self.edges = []
        self.extra_up = {}
        self.extra_down = {}
        self.writes = {}
        self.drift = None
        self.bad_codes = 0

    # -------------------------------------------------------------------------
    # Reset and register port
    # -------------------------------------------------------------------------
    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.stimulus.value = 0
        for _ in range(cycles):
            await dut.tick.value_change
        dut.rst_n.value = 1

    def write(self, cycle, address, data):
        self.writes[cycle] = (address, data)

    def inject(self, cycle, line, offset_ps=5000, width_ps=30):
        target = self.extra_up if line == "up" else self.extra_down
        target.setdefault(cycle, []).append((offset_ps, width_ps))

    # -------------------------------------------------------------------------
    # Cycles
    # -------------------------------------------------------------------------
    async def run(self, cycles, until=None):
        """Runs up to `cycles` cycles, or until until(fields) is true after a
        cycle; returns the decoded outputs of the last cycle."""
        dut = self.dut
        fields = None
        for _ in range(cycles):
            await dut.tick.value_change
            self.cycle += 1
            cycle = self.cycle
            word = dut.outputs.value.to_unsigned()
            fields = decode(word)
            self.outputs.append(word)

            if cycle - 1 in self.writes:
                dut.reg_we.value = 0
            if cycle in self.writes:
                address, data = self.writes[cycle]
                dut.reg_addr.value = address
                dut.reg_wdata.value = data
                dut.reg_we.value = 1

            if self.drift is not None:
                self.loop.scale = self.drift(cycle, self.loop.scale)
            step = self.loop.step(self.controls(fields))
            self.model.append((step.phase_error_s, step.freq_hz, step.vctrl_v, step.band,
                               len(step.upz), len(step.dnz), step.vhi, step.vlo))
            self.edges.append(len(step.div8_s))
            dut.stimulus.value = self.stimulus(step, cycle)
            if until is not None and until(fields):
                break
        return fields

    def controls(self, fields):
        try:
            band = thermometer_code(fields["band_t"])
        except ValueError:
            self.bad_codes += 1
            band = bin(fields["band_t"]).count("1")
        return Controls(bias_en=bool(fields["bias_en"]), pre_en=bool(fields["pre_en"]),
                        pre_lo=bool(fields["pre_lo"]), pre_mid=bool(fields["pre_mid"]),
                        pre_hi=bool(fields["pre_hi"]), cnt_en=bool(fields["cnt_en"]),
                        band=band, band_slow=bool(fields["band_slow"]),
                        sspd_en=bool(fields["sspd_en"]), fll_en=bool(fields["fll_en"]),
                        trim=fields["trim"], div_p=fields["div_p"],
                        div_rstb=bool(fields["div_rstb"]))

    def stimulus(self, step, cycle):
        now = step.t_s * 1e12 + 1

        def offset(t_s):
            return max(1, round(t_s * 1e12 - now))

        edges = [offset(t) for t in step.div8_s]
        high = round(4 / step.freq_hz * 1e12) if edges else 0
        ups = [(offset(a), max(1, round((b - a) * 1e12))) for a, b in step.upz]
        downs = [(offset(a), max(1, round((b - a) * 1e12))) for a, b in step.dnz]
        ups += self.extra_up.get(cycle, [])
        downs += self.extra_down.get(cycle, [])
        if len(edges) > EDGES or len(ups) > PULSES or len(downs) > PULSES:
            raise HarnessError(f"cycle {cycle}: {len(edges)} DIV8 edges, {len(ups)} UPZ and "
                               f"{len(downs)} DNZ pulses exceed the testbench's slots")
        if edges and max(edges) + high >= 1 << 16:
            raise HarnessError(f"cycle {cycle}: DIV8 edge beyond 65 ns")

        self.toggle ^= 1
        word = self.toggle | int(step.vhi) << 1 | int(step.vlo) << 2
        word |= len(edges) << 3 | len(ups) << 7 | len(downs) << 10
        values = [high] + edges + [0] * (EDGES - len(edges))
        for pulses in (ups, downs):
            for start, width in pulses + [(0, 0)] * (PULSES - len(pulses)):
                values += [start, width]
        for number, value in enumerate(values):
            word |= (value & 0xFFFF) << (HEADER + 16 * number)
        return word

    # -------------------------------------------------------------------------
    # Record
    # -------------------------------------------------------------------------
    def series(self, name):
        shift = 0
        for field, width in FIELDS:
            if field == name:
                mask = (1 << width) - 1
                return [(word >> shift) & mask for word in self.outputs]
            shift += width
        raise KeyError(name)

    def first(self, name, value=1, start=0):
        for cycle, level in enumerate(self.series(name)[start:], start):
            if level == value:
                return cycle
        return None
