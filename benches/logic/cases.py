# =============================================================================
# cases.py    Self-checking cases of the logic bench
# =============================================================================
import cocotb

from checks import acceptable_bands, sequence_faults, thermometer_code, trim_units, windows
from scenarios import (COLD_LIMIT, CYCLE_US, REG_CTRL, REG_DIVN, Record, cold_checks,
                       cold_start, hold_checks, is_locked, plant, searches, start)

CAL_FAIL_LIMIT = 2900
DROP_CYCLES    = 64


# =============================================================================
# Cold start
# =============================================================================

@cocotb.test()
@cocotb.parametrize(name=["typical", "slow", "fast"], n_div=[18, 20, 22])
async def cold(dut, name, n_div):
    record = Record(f"cold_{name}_n{n_div}")
    try:
        await cold_start(dut, record, plant(name), n_div)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


@cocotb.test()
async def calibration_repeat(dut):
    """The band nearest by count cannot reach the target inside its window,
    so the calibration steps one band faster and runs once more."""
    record = Record("calibration_repeat")
    try:
        params = plant("offcentre")
        bench = await start(dut, params)
        await bench.run(COLD_LIMIT + 100, until=is_locked)
        runs = [first for first, length in windows(bench.series("cnt_en")) if length == 96]
        bands = [thermometer_code(bench.series("band_t")[first]) for first in runs]
        record.check("calibration ran twice", len(runs) == 4, f"{len(runs)} calibration counts")
        record.check("one band faster for the repeat", bands == [9, 9, 8, 8], f"bands {bands}")
        cold_checks(record, bench, params, 20)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


# =============================================================================
# Calibration that cannot succeed
# =============================================================================

async def failing_attempts(dut, record, name):
    params = plant(name)
    bench = await start(dut, params)
    await bench.run(CAL_FAIL_LIMIT + 200, until=lambda out: out["cal_fail"] == 1)
    failed_at = bench.first("cal_fail")
    record.check(f"cal_fail within {CAL_FAIL_LIMIT} cycles", failed_at is not None
                 and failed_at <= CAL_FAIL_LIMIT,
                 "never" if failed_at is None else f"cycle {failed_at}")
    record.check("no lock flag", bench.first("lock") is None)
    record.check("two band searches", searches(bench) == 10, f"{searches(bench)} search counts")
    if failed_at is not None:
        gate = bench.series("cnt_en")
        last_search = [first + length for first, length in windows(gate) if length == 32][-1]
        record.check("second attempt timed from its search", 1024 <= failed_at - last_search <= 1030,
                     f"{failed_at - last_search} cycles")
        record.figures["cal_fail_cycle"] = failed_at
        record.figures["cal_fail_us"] = round(failed_at * CYCLE_US, 2)

        after = bench.cycle + 1
        await bench.run(100)
        out = [bench.series(name)[after:] for name in
               ("fll_en", "sspd_en", "pre_en", "div_rstb", "band_t", "cal_fail")]
        bands = {thermometer_code(bits) for bits in out[4]}
        allowed = acceptable_bands(params, 20)
        record.check("FLL left driving", all(out[0]) and not any(out[1]) and not any(out[2])
                     and all(out[3]) and all(out[5]))
        record.check("left on the nearest band", bands <= allowed,
                     f"bands {sorted(bands)}, nearest {sorted(allowed)}")
        record.figures["band"] = sorted(bands)
    faults = sequence_faults(bench.outputs)
    record.check("output sequence", not faults, "; ".join(faults[:3]))
    return bench


@cocotb.test()
async def cal_fail(dut):
    record = Record("cal_fail_unreachable")
    try:
        await failing_attempts(dut, record, "unreachable")
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


@cocotb.test()
async def handover_repeats(dut):
    """A detector of the wrong sign: every handover is lost again, and the
    repeated handovers must not restart the attempt's count."""
    record = Record("cal_fail_repeated_handover")
    try:
        bench = await failing_attempts(dut, record, "inverted")
        rises = windows(bench.series("sspd_en"))
        record.check("handover repeated", len(rises) >= 4, f"{len(rises)} handovers")
        record.figures["handovers"] = len(rises)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


# =============================================================================
# Loss of lock and recovery
# =============================================================================

@cocotb.test()
async def loss_of_lock(dut):
    record = Record("loss_of_lock")
    try:
        params = plant("typical")
        bench, lock_at = await cold_start(dut, Record("loss_of_lock_start"), params, 20)
        if not record.check("locked before the step", lock_at is not None):
            return

        # a 2% step of the ring's frequency
        stepped = bench.cycle + 1
        bench.loop.scale = 1.02
        await bench.run(600, until=lambda out: out["lock_lost"] == 1)
        lost_at = bench.first("lock_lost", start=stepped)
        if not record.check("lock_lost set", lost_at is not None):
            return
        record.figures["lost_after_cycles"] = lost_at - stepped
        record.check("lock flag dropped with it", bench.series("lock")[lost_at] == 0)

        await bench.run(DROP_CYCLES + 2)
        sspd = bench.series("sspd_en")[lost_at:]
        dropped = next((i for i, level in enumerate(sspd) if level), None)
        record.check(f"SSPD pump off for {DROP_CYCLES} cycles", dropped == DROP_CYCLES,
                     f"{dropped} cycles")

        await bench.run(COLD_LIMIT, until=is_locked)
        relock = bench.first("lock", start=lost_at)
        record.check("lock again within 20 us", relock is not None and relock - lost_at <= COLD_LIMIT,
                     "never" if relock is None else f"{(relock - lost_at) * CYCLE_US:.2f} us")
        record.check("lock_lost stays set", bench.series("lock_lost")[-1] == 1)
        record.check("no cal_fail", not any(bench.series("cal_fail")))
        if relock is not None:
            record.figures["relock_us"] = round((relock - lost_at) * CYCLE_US, 2)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


# =============================================================================
# Slow band move through a drift
# =============================================================================

@cocotb.test()
async def drift(dut):
    record = Record("drift_band_move")
    try:
        params = plant("slow")
        bench, lock_at = await cold_start(dut, Record("drift_start"), params, 22)
        if not record.check("locked before the drift", lock_at is not None):
            return

        # ring speeds up 0.2% a microsecond until 6% up, which this lock point
        # turns into VLO well before the end
        began = bench.cycle + 1
        bench.drift = lambda cycle, scale: min(1.06, 1 + 4e-5 * (cycle - began))
        band_start = thermometer_code(bench.series("band_t")[-1])
        await bench.run(4000, until=lambda out: thermometer_code(out["band_t"]) != band_start)
        moved = bench.first("band_t", value=bench.series("band_t")[-1], start=began)
        new_band = thermometer_code(bench.series("band_t")[-1])
        if not record.check("one band slower", new_band == band_start + 1,
                            f"band {band_start} to {new_band}"):
            return
        record.figures["move_cycle_after_drift"] = moved - began
        record.check("slow mode at the move", bench.series("band_slow")[moved] == 1)
        units = bench.series("trim")
        record.check("trim one table step up", _index(units[moved]) == _index(units[moved - 1]) + 1,
                     f"{units[moved - 1]} to {units[moved]} units")

        await bench.run(4800)
        tail = slice(lock_at, None)
        record.check("lock held through the move", all(bench.series("lock")[tail]))
        record.check("no lock_lost", not any(bench.series("lock_lost")))
        record.check("slow mode held through the move", all(bench.series("band_slow")[moved:]))
        slewed = bench.model[-1][3]
        record.check("the ring reached the new band", abs(slewed - new_band) < 1e-6, f"{slewed:.3f}")
        pulses = sum(row[4] + row[5] for row in bench.model[moved:])
        record.figures["pulses_during_move"] = pulses
        errors = [abs(row[0]) for row in bench.model[moved:]]
        record.figures["worst_phase_error_ps"] = round(max(errors) * 1e12, 1)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


def _index(units):
    return [trim_units(k) for k in range(29)].index(units)


# =============================================================================
# Register writes
# =============================================================================

@cocotb.test()
async def restart(dut):
    record = Record("restart_register")
    try:
        params = plant("typical")
        bench, lock_at = await cold_start(dut, Record("restart_start"), params, 20)
        if not record.check("locked before the write", lock_at is not None):
            return
        written = bench.cycle + 1
        bench.write(written, REG_CTRL, 0b011)
        await bench.run(3)
        record.check("lock flag dropped", bench.series("lock")[written + 2] == 0)
        await bench.run(COLD_LIMIT + 50, until=is_locked)
        record.check("whole search ran again", searches(bench, written) == 5,
                     f"{searches(bench, written)} search counts")
        cold_checks(record, bench, params, 20, start=written)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


@cocotb.test()
async def divider_change(dut):
    record = Record("n_change_register")
    try:
        params = plant("typical")
        bench, lock_at = await cold_start(dut, Record("n_change_start"), params, 20)
        if not record.check("locked before the write", lock_at is not None):
            return
        written = bench.cycle + 1
        bench.write(written, REG_DIVN, 22 - 16)
        await bench.run(3)
        record.check("div_p follows DIVN", bench.series("div_p")[-1] == 6)
        await bench.run(COLD_LIMIT + 50, until=is_locked)
        record.check("whole search ran again", searches(bench, written) == 5,
                     f"{searches(bench, written)} search counts")
        cold_checks(record, bench, params, 22, start=written)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


@cocotb.test()
async def manual_band(dut):
    record = Record("manual_band_register")
    try:
        params = plant("typical")
        bench = await start(dut, params, manual_band=9)
        await bench.run(COLD_LIMIT + 50, until=is_locked)
        bands = {thermometer_code(bits) for bits in bench.series("band_t")[6:]}
        record.check("band held at the register's value", bands == {9}, f"bands {sorted(bands)}")
        record.check("no band search", searches(bench, 6) == 0, f"{searches(bench, 6)} search counts")
        lock_at = bench.first("lock")
        record.check("lock flag within 20 us", lock_at is not None and lock_at <= COLD_LIMIT,
                     "never" if lock_at is None else f"{lock_at * CYCLE_US:.2f} us")
        if lock_at is not None:
            record.figures["lock_us"] = round(lock_at * CYCLE_US, 2)
            await hold_checks(record, bench)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()


# =============================================================================
# Dead-zone pulses at their shortest width
# =============================================================================

@cocotb.test()
async def short_pulses(dut):
    record = Record("short_pulses")
    try:
        params = plant("typical")
        bench, lock_at = await cold_start(dut, Record("short_pulses_start"), params, 20)
        if not record.check("locked before the pulses", lock_at is not None):
            return

        # three 30 ps pulses within 64 cycles must not drop the pump
        first = bench.cycle + 1
        for offset in (0, 20, 40):
            bench.inject(first + offset, "up")
        await bench.run(130)
        record.check("three pulses leave lock", all(bench.series("sspd_en")[first:])
                     and all(bench.series("lock")[first:]))

        # four, on both lines and two in one cycle, must
        second = bench.cycle + 1
        bench.inject(second, "up")
        bench.inject(second, "down", offset_ps=9000)
        bench.inject(second + 30, "down")
        bench.inject(second + 60, "up", width_ps=30)
        await bench.run(70)
        dropped = bench.first("sspd_en", value=0, start=second)
        record.check("fourth pulse drops the pump", dropped is not None and dropped <= second + 64,
                     "never" if dropped is None else f"{dropped - second} cycles after the first")
        record.check("lock_lost set", bench.series("lock_lost")[-1] == 1)
    except Exception as error:
        record.crashed(error)
        raise
    finally:
        record.save()
