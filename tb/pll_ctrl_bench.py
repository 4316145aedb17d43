# ------------------------------------------------------------------------------
# pll_ctrl_bench.py : self-checking cases of the control logic
# ------------------------------------------------------------------------------

import cocotb

from harness import (BAND, BIAS_NS, CONTROL, COUNT_TOLERANCE, LOCK_LIMIT_NS, LOGIC_PERIOD_NS, MANUAL,
                     OVERRIDE, RECALIBRATE, SEARCH_NS, STATE, STATUS, TOLERANCE, WINDOW_NS, Bench, Checks,
                     now_ns, pause, plant, table)

WAKE_LIMIT_NS = 1000
START_WAIT_LIMIT_NS = 100
STANDBY_NS = 5000


# ------------------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------------------

async def power_up(bench):
    bench.start()
    await bench.reset()
    release = now_ns()
    locked = await bench.wait_for("lock", 1, LOCK_LIMIT_NS)
    return release, locked


async def check_locked(bench, checks, codes, since_ns, locked_ns):
    """Lock held on one of codes, loop closed, registers agreeing."""
    if not checks.expect(locked_ns is not None, f"lock within {LOCK_LIMIT_NS / 1000:.0f} us"):
        return
    band = bench.value("band")
    checks.expect(band in codes, f"band {band} is one of {codes}")
    checks.expect(not bench.edges("cal_fail", 1, since_ns), "cal_fail stays low")
    error = bench.frequency_error_counts()
    checks.expect(abs(error) <= COUNT_TOLERANCE, f"frequency {error:+.2f} counts from 4.0 GHz")
    vint = bench.plant.vint
    checks.expect(plant.VINT_LOW < vint < plant.VINT_HIGH, f"vint {vint:.3f} V inside the window")

    expected = {"en": 1, "vco_en": 1, "div_rst": 0, "arm": 1, "hold": 0, "preset": 0}
    for name, value in expected.items():
        checks.expect(bench.value(name) == value, f"{name} is {value} in lock")

    # search with vint at vmid and the detector off
    close = bench.edges("hold", 0, since_ns, locked_ns)
    if checks.expect(close, "hold falls before lock"):
        changes = [time for time, _ in bench.history["band"] if since_ns < time < close[-1]]
        checks.expect(len(changes) >= 1, "band moves during the search")
        for time in changes:
            for name in ("preset", "hold", "arm"):
                checks.expect(bench.value_at(name, time) == 1, f"{name} high at the search step of {time:.0f} ns")

        # divider held while the loop closes, then released
        checks.expect(bench.value_at("arm", close[-1]) == 0, "arm low when hold falls")
        checks.expect(bench.value_at("preset", close[-1]) == 0, "preset low when hold falls")
        checks.expect(bench.edges("arm", 1, close[-1], locked_ns), "arm rises after hold falls")

    trials = [value for time, value in bench.history["band"] if since_ns < time <= locked_ns]
    bench.dut._log.info(f"{checks.case}: lock {(locked_ns - since_ns) / 1000:.1f} us after {since_ns / 1000:.1f} us "
                        f"on band {band}, codes tried {trials}, vint {vint:.3f} V")

    status = await bench.read(STATUS)
    checks.expect(status & 0x07 == 0x05, f"status {status:#04x} shows lock and band valid, no cal_fail")
    checks.expect(status >> 4 == STATE["LOCKED"], f"status {status:#04x} shows the locked state")
    checks.expect(await bench.read(BAND) == band, "band register agrees with the port")
    count = await bench.read_count()
    checks.expect(abs(count - 1024) <= COUNT_TOLERANCE, f"last count {count} near 1024")

    # lock held over two more windows
    await pause(2 * WINDOW_NS)
    checks.expect(not bench.edges("lock", 0, locked_ns), "lock held for two more windows")


async def startup_case(dut, name, tuning):
    checks = Checks(dut, name)
    bench = Bench(dut, tuning)
    try:
        release, locked = await power_up(bench)
        await check_locked(bench, checks, plant.clean_search(tuning), release, locked)
    finally:
        bench.stop()
        checks.record()


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_unknowns(dut):
    """Every output known from reset through the bias wait and two search steps."""
    checks = Checks(dut, "reset_unknowns")
    bench = Bench(dut, table("typical"))
    unknown = set()
    try:
        bench.start()
        await pause(5 * LOGIC_PERIOD_NS)
        unknown.update(bench.unknown_outputs())
        dut.rst_n.value = 1
        stop = now_ns() + SEARCH_NS / 2
        while now_ns() < stop:
            await pause(LOGIC_PERIOD_NS / 2)
            unknown.update(bench.unknown_outputs())
        checks.reset_unknowns = len(unknown)
        checks.expect(not unknown, f"outputs unknown after reset: {sorted(unknown)}")
    finally:
        bench.stop()
        checks.record()


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    """Reset values, write and read back, manual band, recalibration."""
    checks = Checks(dut, "registers")
    tuning = table("typical")
    bench = Bench(dut, tuning)
    try:
        bench.start()
        await bench.reset()
        reset_values = {CONTROL: 0x00, TOLERANCE: 0x82, MANUAL: 0x00, 7: 0x00}
        for address, value in reset_values.items():
            read = await bench.read(address)
            checks.expect(read == value, f"register {address} reads {read:#04x} after reset, not {value:#04x}")

        # read and write
        for value in (0x5A, 0xA5):
            await bench.write(TOLERANCE, value)
            read = await bench.read(TOLERANCE)
            checks.expect(read == value, f"tolerance reads {read:#04x} after writing {value:#04x}")
        await bench.write(TOLERANCE, 0x82)
        await bench.write(MANUAL, 0xFF)
        read = await bench.read(MANUAL)
        checks.expect(read == 0x3F, f"manual band keeps six bits, reads {read:#04x}")

        release = now_ns()
        locked = await bench.wait_for("lock", 1, LOCK_LIMIT_NS)
        codes = plant.clean_search(tuning)
        if not checks.expect(locked is not None, "first lock"):
            return
        checks.expect(bench.value("band") in codes, "band from the search")
        await bench.write(STATUS, 0xFF)
        status = await bench.read(STATUS)
        checks.expect(status == (STATE["LOCKED"] << 4 | 0x05), f"status {status:#04x} ignores a write")

        # manual band, applied by a recalibration without a search
        manual = codes[0] - 1
        await bench.write(MANUAL, manual)
        await bench.write(CONTROL, OVERRIDE | RECALIBRATE)
        written = now_ns()
        read = await bench.read(CONTROL)
        checks.expect(read & OVERRIDE, f"control reads {read:#04x} with the override set")
        lost = await bench.wait_for("lock", 0, 4 * LOGIC_PERIOD_NS)
        checks.expect(lost is not None, "recalibration drops lock")
        locked = await bench.wait_for("lock", 1, 6 * WINDOW_NS)
        if checks.expect(locked is not None, "lock on the manual band"):
            bands = [value for time, value in bench.history["band"] if time >= written]
            checks.expect(bands == [manual], f"band went straight to {manual}, saw {bands}")
            error = bench.frequency_error_counts()
            checks.expect(abs(error) <= COUNT_TOLERANCE, f"frequency {error:+.2f} counts on the manual band")
            read = await bench.read(BAND)
            checks.expect(read == manual, f"band register reads {read}")

        # back to the search
        await bench.write(CONTROL, RECALIBRATE)
        again = now_ns()
        dropped = await bench.wait_for("lock", 0, 4 * LOGIC_PERIOD_NS)
        checks.expect(dropped is not None, "recalibration drops lock")
        locked = await bench.wait_for("lock", 1, LOCK_LIMIT_NS)
        await check_locked(bench, checks, codes, again, locked)
        read = await bench.read(CONTROL)
        checks.expect(read == 0x00, f"control reads {read:#04x} once the search has taken the request")
        checks.expect(not bench.edges("cal_fail", 1, release), "cal_fail stays low")
    finally:
        bench.stop()
        checks.record()


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

@cocotb.test()
async def loss_of_lock(dut):
    """Table moved 100 MHz while locked: lock drops, band invalid, new search."""
    checks = Checks(dut, "loss_of_lock")
    tuning = table("typical")
    shifted = tuning.shifted(100e6)
    bench = Bench(dut, tuning)
    try:
        _, locked = await power_up(bench)
        checks.expect(locked is not None, "first lock")
        await pause(WINDOW_NS / 3)

        bench.plant.table = shifted
        moved = now_ns()
        lost = await bench.wait_for("lock", 0, 3 * WINDOW_NS)
        if checks.expect(lost is not None, "lock falls within three windows"):
            status = await bench.read(STATUS)
            checks.expect(status & 0x04 == 0, f"status {status:#04x} shows the band invalid")
            checks.expect(bench.edges("preset", 1, moved), "vint preset for the new search")
            locked = await bench.wait_for("lock", 1, LOCK_LIMIT_NS)
            await check_locked(bench, checks, plant.clean_search(shifted), lost, locked)
    finally:
        bench.stop()
        checks.record()


@cocotb.test()
async def standby_in_recovery(dut):
    """Standby requested while a lost lock is searched again waits for the new lock."""
    checks = Checks(dut, "standby_in_recovery")
    tuning = table("typical")
    shifted = tuning.shifted(100e6)
    bench = Bench(dut, tuning)
    try:
        _, locked = await power_up(bench)
        checks.expect(locked is not None, "first lock")
        bench.plant.table = shifted
        lost = await bench.wait_for("lock", 0, 3 * WINDOW_NS)
        if checks.expect(lost is not None, "lock falls within three windows"):
            dut.standby.value = 1
            request = now_ns()
            locked = await bench.wait_for("lock", 1, LOCK_LIMIT_NS)
            if checks.expect(locked is not None, "lock reached again with standby requested"):
                checks.expect(not bench.edges("vco_en", 0, request, locked), "standby waits for a valid band")
                band = bench.value("band")
                checks.expect(band in plant.clean_search(shifted), f"band {band} from the new search")
                if await check_standby(bench, checks, band) is not None:
                    await check_wake(bench, checks, band)
    finally:
        bench.stop()
        checks.record()


# ------------------------------------------------------------------------------
# Reset in a search
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_mid_search(dut):
    """Reset in the third search step, then a clean start."""
    checks = Checks(dut, "reset_mid_search")
    tuning = table("typical")
    bench = Bench(dut, tuning)
    try:
        bench.start()
        await bench.reset()
        await pause(BIAS_NS + 2.5 * WINDOW_NS + 3)
        checks.expect(bench.value("preset") == 1 and bench.value("arm") == 1, "search running before reset")

        dut.rst_n.value = 0
        await pause(10 * LOGIC_PERIOD_NS)
        checks.expect(not bench.unknown_outputs(), f"outputs known in reset: {bench.unknown_outputs()}")
        reset_values = {"en": 0, "vco_en": 0, "div_rst": 1, "arm": 0, "hold": 1, "preset": 0, "band": 0,
                        "lock": 0, "cal_fail": 0, "clk_logic": 0, "reg_rdata": 0}
        for name, value in reset_values.items():
            checks.expect(bench.value(name) == value, f"{name} is {value} in reset")

        dut.rst_n.value = 1
        release = now_ns()
        first_step = await bench.wait_for("band", 32, SEARCH_NS)
        if checks.expect(first_step is not None, "search starts again from code 32"):
            waited = first_step - release
            checks.expect(waited >= BIAS_NS, f"bias wait of {waited:.0f} ns repeated")
        locked = await bench.wait_for("lock", 1, LOCK_LIMIT_NS)
        await check_locked(bench, checks, plant.clean_search(tuning), release, locked)
    finally:
        bench.stop()
        checks.record()


# ------------------------------------------------------------------------------
# Start-up and band search
# ------------------------------------------------------------------------------

@cocotb.test()
async def startup_typical(dut):
    await startup_case(dut, "startup_typical", table("typical"))


@cocotb.test()
async def startup_slow(dut):
    await startup_case(dut, "startup_slow", table("slow"))


@cocotb.test()
async def startup_fast(dut):
    await startup_case(dut, "startup_fast", table("fast"))


def split(tuning, code, offset_hz):
    """Codes up to code moved up by offset_hz, the rest moved down."""
    low = [f + (offset_hz if c <= code else -offset_hz) for c, f in enumerate(tuning.low_hz)]
    high = [f + (offset_hz if c <= code else -offset_hz) for c, f in enumerate(tuning.high_hz)]
    return plant.TuningTable(low, high, f"{tuning.run}, split after code {code}")


async def nearer_case(dut, name, tuning, tail):
    checks = Checks(dut, name)
    bench = Bench(dut, tuning)
    try:
        checks.expect(plant.clean_search(tuning) == [31], "table leaves code 31 nearest 4.0 GHz")
        release, locked = await power_up(bench)
        trials = [value for time, value in bench.history["band"] if release < time <= (locked or release)]
        checks.expect(trials[-3:] == tail, f"last step tried {trials[-3:]}, not {tail}")
        await check_locked(bench, checks, [31], release, locked)
    finally:
        bench.stop()
        checks.record()


# These two cases start from the linear table, not from an osc run, so that
# the search ends on known codes. The step around 4.0 GHz is widened to 26 MHz
# with code 31 6 MHz from the target, so the last trial is decided by more
# than a count and the nearer code wins by more than two. Code 31 is tried
# last and kept, once above the target against code 32 and once below it
# against code 30.

@cocotb.test()
async def nearer_code_above(dut):
    await nearer_case(dut, "nearer_code_above", split(table("linear"), 31, 6e6), [31, 32, 31])


@cocotb.test()
async def nearer_code_below(dut):
    await nearer_case(dut, "nearer_code_below", split(table("linear"), 30, 6e6), [31, 30, 31])


# ------------------------------------------------------------------------------
# Calibration failure
# ------------------------------------------------------------------------------

@cocotb.test()
async def calibration_outside_bank(dut):
    """Every code misses 4.0 GHz, so cal_fail rises and lock never does."""
    checks = Checks(dut, "calibration_outside_bank")
    tuning = table("outside")
    bench = Bench(dut, tuning)
    try:
        checks.expect(plant.clean_search(tuning) == [], "table leaves 4.0 GHz outside the bank")
        bench.start()
        await bench.reset()
        release = now_ns()
        failed = await bench.wait_for("cal_fail", 1, LOCK_LIMIT_NS)
        checks.expect(failed is not None, "cal_fail rises")
        await pause(4 * WINDOW_NS)
        checks.expect(not bench.edges("lock", 1, release), "lock never rises")
        checks.expect(bench.value("cal_fail") == 1, "cal_fail stays high")
        checks.expect(bench.value("hold") == 1 and bench.value("arm") == 0, "loop left open")
        status = await bench.read(STATUS)
        checks.expect(status & 0x07 == 0x02, f"status {status:#04x} shows cal_fail alone")
        checks.expect(status >> 4 == STATE["FAIL"], f"status {status:#04x} shows the fail state")
    finally:
        bench.stop()
        checks.record()


# ------------------------------------------------------------------------------
# Standby and wake
# ------------------------------------------------------------------------------

async def check_standby(bench, checks, band):
    entered = await bench.wait_for("vco_en", 0, 10 * LOGIC_PERIOD_NS)
    if not checks.expect(entered is not None, "vco_en falls on the standby request"):
        return None
    await pause(4 * LOGIC_PERIOD_NS)
    expected = {"en": 1, "vco_en": 0, "div_rst": 1, "arm": 0, "hold": 1, "preset": 0, "lock": 0, "band": band}
    for name, value in expected.items():
        checks.expect(bench.value(name) == value, f"{name} is {value} in standby")
    status = await bench.read(STATUS)
    checks.expect(status & 0x04, f"status {status:#04x} keeps the band valid in standby")
    checks.expect(status >> 4 == STATE["STANDBY"], f"status {status:#04x} shows standby")
    return entered


async def check_wake(bench, checks, band):
    vint = bench.plant.vint
    await pause(STANDBY_NS)
    checks.expect(abs(bench.plant.vint - vint) < 1e-9, "vint held through standby")

    bench.dut.standby.value = 0
    request = now_ns()
    locked = await bench.wait_for("lock", 1, WAKE_LIMIT_NS)
    checks.expect(locked is not None, f"lock within {WAKE_LIMIT_NS} ns of the wake request")

    # oscillator first, then the divider release with hold opened on that edge
    started = bench.edges("vco_en", 1, request)
    armed = bench.edges("arm", 1, request)
    opened = bench.edges("hold", 0, request)
    if checks.expect(started and armed and opened, "vco_en, arm and hold all move on wake"):
        wait = armed[0] - started[0]
        bench.dut._log.info(f"{checks.case}: vco_en {started[0] - request:.0f} ns, arm {armed[0] - request:.0f} ns "
                            f"and lock {(locked or 0) - request:.0f} ns after the wake request")
        checks.expect(0 < wait <= START_WAIT_LIMIT_NS, f"start-up wait {wait:.0f} ns, at most 100 ns")
        checks.expect(opened[0] >= armed[0], "hold stays high until the divider is armed")
    checks.expect(not bench.edges("preset", 1, request), "vint never preset on wake")
    checks.expect(bench.value("band") == band, "band kept through standby")
    if locked is not None:
        error = bench.frequency_error_counts()
        checks.expect(abs(error) <= COUNT_TOLERANCE, f"frequency {error:+.2f} counts from 4.0 GHz at lock")
        await pause(2 * WINDOW_NS)
        checks.expect(not bench.edges("lock", 0, locked), "lock held for two windows after wake")


@cocotb.test()
async def standby_and_wake(dut):
    """Standby from lock, band kept, lock back within 1 us of the wake."""
    checks = Checks(dut, "standby_and_wake")
    tuning = table("typical")
    bench = Bench(dut, tuning)
    try:
        _, locked = await power_up(bench)
        if checks.expect(locked is not None, "first lock"):
            await pause(WINDOW_NS / 2)
            band = bench.value("band")
            dut.standby.value = 1
            if await check_standby(bench, checks, band) is not None:
                await check_wake(bench, checks, band)
    finally:
        bench.stop()
        checks.record()


async def early_standby_case(dut, name, delay_ns):
    checks = Checks(dut, name)
    tuning = table("typical")
    bench = Bench(dut, tuning)
    try:
        bench.start()
        await bench.reset()
        release = now_ns()
        await pause(delay_ns)
        dut.standby.value = 1
        request = now_ns()

        locked = await bench.wait_for("lock", 1, LOCK_LIMIT_NS)
        if checks.expect(locked is not None, "lock reached with standby requested"):
            stopped = bench.edges("vco_en", 0, request, locked)
            checks.expect(not stopped, "standby waits for a valid band")
            band = bench.value("band")
            checks.expect(band in plant.clean_search(tuning), f"band {band} from a whole search")
            if await check_standby(bench, checks, band) is not None:
                await check_wake(bench, checks, band)
        checks.expect(not bench.edges("cal_fail", 1, release), "cal_fail stays low")
    finally:
        bench.stop()
        checks.record()


@cocotb.test()
async def standby_before_search(dut):
    """Standby requested in the bias wait waits for lock."""
    await early_standby_case(dut, "standby_before_search", 1000)


@cocotb.test()
async def standby_in_search(dut):
    """Standby requested in the second search step waits for lock."""
    await early_standby_case(dut, "standby_in_search", BIAS_NS + 1.5 * WINDOW_NS)
