import cocotb

from harness import (Bench, Case, bandwidth_mhz, nearest_band, plant, until_fail,
                     until_locked_and_trimmed)

LOCK_WINDOW = 256
LOCK_EXIT = 5
COLD_LIMIT = 60000
ARITHMETIC = ("TRIM_LAG", "TRIM_PRODUCT", "TRIM_RANGE", "TRIM_DIVIDE", "TRIM_APPLY")


async def cold_start(bench, case, modulus, limit=COLD_LIMIT):
    """Cold start to lock and a finished trim, with the checks every cold start must pass."""
    await bench.begin(modulus)
    done = await bench.run(limit, stop=until_locked_and_trimmed)
    codes = bench.trace[-1]
    case.check("no unknown output", not any(c.get("unknown") for c in bench.trace))
    case.check("locked and trimmed", done and codes["lock"] and codes["cal_done"]
               and not codes["cal_fail"], f"after {bench.cycle} cycles")
    program, swallow = divmod(modulus, 2)
    case.check("divider program", codes["p"] == program and codes["s"] == swallow,
               f"p={codes['p']} s={codes['s']}")
    return done


def check_lock_error(bench, case, label="DIV count of the last window within 3"):
    count = bench.count(len(bench.edges) - LOCK_WINDOW, len(bench.edges))
    case.check(label, abs(count - LOCK_WINDOW) <= 3, f"{count} in {LOCK_WINDOW}")


def check_lock_windows(bench, case, first=0):
    """Lock never high with STEP, and every whole window of LOCK_WINDOW cycles while lock stays
    high holds its DIV count within LOCK_EXIT of the target."""
    lock, step = bench.series("lock"), bench.series("step")
    both = sum(1 for index in range(first, len(lock)) if lock[index] and step[index])
    case.check("lock low while STEP is high", both == 0, f"{both} cycles")
    worst, windows, index = 0, 0, first
    while index < len(lock):
        if not lock[index]:
            index += 1
            continue
        end = index
        while end < len(lock) and lock[end]:
            end += 1
        for start in range(index, end - LOCK_WINDOW + 1, LOCK_WINDOW):
            error = bench.count(start, start + LOCK_WINDOW) - LOCK_WINDOW
            worst = max(worst, abs(error))
            windows += 1
        index = end
    case.check(f"every window while locked within {LOCK_EXIT}", worst <= LOCK_EXIT,
               f"worst {worst} in {windows} windows")


def check_lock_after_fail(bench, case):
    failed = bench.first("cal_fail", 1)
    case.check("lock low from cal_fail on", failed is not None and not any(bench.series("lock", failed)))


def check_search(bench, case):
    """Every band visited under preset before the first release."""
    release = bench.first("pre", 0, after=bench.first("pre", 1) or 0)
    bands = {codes["band"] for codes in bench.trace[:release] if codes["pre"]}
    case.check("all 8 bands searched under preset", bands == set(range(8)), f"{sorted(bands)}")


def check_band(bench, case, modulus, temp=25.0):
    expected = nearest_band(bench.loop.ring, modulus, temp)
    band = bench.trace[-1]["band"]
    case.check("band nearest M*f_ref", band == expected, f"band {band}, expected {expected}")


def check_bandwidth(bench, case):
    trim = bench.trace[-1]["trim"]
    bandwidth = bandwidth_mhz(bench.loop, trim)
    case.check("trimmed bandwidth 0.6 to 0.9 MHz", 0.6 <= bandwidth <= 0.9,
               f"TRIM {trim}, {bandwidth:.3f} MHz")
    return trim


async def cold_start_case(dut, name, modulus):
    """Cold start: all bands searched, nearest band picked, lock within 3, trimmed."""
    case = Case(name, dut._log)
    bench = Bench(dut, plant())
    await cold_start(bench, case, modulus)
    check_search(bench, case)
    check_band(bench, case, modulus)
    check_bandwidth(bench, case)
    await bench.run(2 * LOCK_WINDOW)
    check_lock_error(bench, case)
    case.check("lock held after trim", all(bench.series("lock", len(bench.trace) - 2 * LOCK_WINDOW)))
    check_lock_windows(bench, case)
    case.finish()


@cocotb.test()
async def cold_start_m10(dut):
    await cold_start_case(dut, "cold_start_m10", 10)


@cocotb.test()
async def cold_start_m13(dut):
    await cold_start_case(dut, "cold_start_m13", 13)


@cocotb.test()
async def cold_start_m16(dut):
    await cold_start_case(dut, "cold_start_m16", 16)


@cocotb.test()
async def relock_m12_to_m13(dut):
    """M from 12 to 13 changes band 4 to 3: one preset, no search, lock again within 4 us."""
    case = Case("relock_m12_to_m13", dut._log)
    bench = Bench(dut, plant())
    await cold_start(bench, case, 12)
    await bench.run(LOCK_WINDOW)
    before = bench.trace[-1]
    write = bench.cycle
    dut.m.value = 13
    locked = await bench.run(3000, stop=lambda b, codes: b.cycle > write + 2 and codes["lock"])
    after = bench.trace[write:]
    took = bench.cycle - write
    case.check("band 4 before the write", before["band"] == 4, f"band {before['band']}")
    case.check("band 3 after the write", bench.trace[-1]["band"] == 3, f"band {bench.trace[-1]['band']}")
    case.check("no band search", {codes["band"] for codes in after} <= {3, 4})
    case.check("one preset", bench.rises("pre", write - 1) == 1, f"{bench.rises('pre', write - 1)}")
    case.check("p and s follow M", after[3]["p"] == 6 and after[3]["s"] == 1)
    case.check("lock again within 1000 cycles", locked and took <= 1000, f"{took} cycles")
    case.check("trim kept", bench.trace[-1]["trim"] == before["trim"])
    await bench.run(LOCK_WINDOW)
    check_lock_error(bench, case)
    case.finish()


@cocotb.test()
async def relock_same_band(dut):
    """M from 13 to 14 stays in band 3: no preset, no search, lock again within 1000 cycles."""
    case = Case("relock_same_band", dut._log)
    bench = Bench(dut, plant())
    await cold_start(bench, case, 13)
    await bench.run(LOCK_WINDOW)
    write = bench.cycle
    dut.m.value = 14
    locked = await bench.run(3000, stop=lambda b, codes: b.cycle > write + 2 and codes["lock"])
    took = bench.cycle - write
    case.check("band 3 kept", set(bench.series("band", write)) == {3}, f"{sorted(set(bench.series('band', write)))}")
    case.check("no preset", not any(bench.series("pre", write)))
    case.check("p and s follow M", bench.trace[write + 3]["p"] == 7 and bench.trace[write + 3]["s"] == 0)
    case.check("lock again within 1000 cycles", locked and took <= 1000, f"{took} cycles")
    await bench.run(LOCK_WINDOW)
    check_lock_error(bench, case)
    case.finish()


@cocotb.test()
async def enable_off_and_on(dut):
    """en low after lock: core off and reset codes at once; en high: a new cold start."""
    case = Case("enable_off_and_on", dut._log)
    bench = Bench(dut, plant())
    await cold_start(bench, case, 13)
    dut.en.value = 0
    await bench.run(50)
    codes = bench.trace[-1]
    off = {"band": 3, "trim": 16, "step": 0, "pre": 0, "en_core": 0, "lock": 0, "cal_done": 0,
           "cal_fail": 0}
    case.check("reset codes with en low", all(codes[key] == value for key, value in off.items()),
               f"{codes}")
    case.check("p and s kept", (codes["p"], codes["s"]) == (6, 1))
    dut.en.value = 1
    mark = bench.cycle
    done = await bench.run(COLD_LIMIT, stop=until_locked_and_trimmed)
    case.check("cold start again", done and bench.trace[-1]["cal_done"] and not bench.trace[-1]["cal_fail"])
    bands = {codes["band"] for codes in bench.trace[mark:] if codes["pre"]}
    case.check("band search again", bands == set(range(8)), f"{sorted(bands)}")
    await bench.run(LOCK_WINDOW)
    check_lock_error(bench, case)
    case.finish()


async def trim_case(dut, name, gain, tau, modulus=13, step_y=None, **ring):
    """Trim from TRIM 16 at a loop gain of gain times 0.75 MHz: 0.6 to 0.9 MHz, lock held."""
    case = Case(name, dut._log)
    bench = Bench(dut, plant(gain=gain, tau=tau, **ring))
    await cold_start(bench, case, modulus)
    check_band(bench, case, modulus)
    trim = check_bandwidth(bench, case)
    start = bench.first("step", 1)
    done = bench.first("cal_done", 1)
    case.check("lock low from the first STEP to cal_done",
               start is not None and done is not None and not any(bench.series("lock", start, done)))
    if start is not None:
        steps = bench.rises("step", start - 1)
        passes = round(steps / 9)
        case.check("step raised 9 times a pass", steps == 9 * passes and passes >= 1,
                   f"{steps} rises")
        vctrl = bench.vctrl[start:]
        ring_model = bench.loop.ring
        case.check("VCTRL inside the tuning range while the trim steps",
                   ring_model.tune_low < min(vctrl) and max(vctrl) < ring_model.tune_high,
                   f"{min(vctrl):.3f} to {max(vctrl):.3f} V")
    if step_y is not None:
        case.check("step towards the band centre", bench.trace[-1]["step_y"] == step_y,
                   f"step_y {bench.trace[-1]['step_y']}")
    await bench.run(LOCK_WINDOW)
    check_lock_error(bench, case)
    check_lock_windows(bench, case)
    case.finish()
    return trim


@cocotb.test()
async def trim_gain_half(dut):
    # code 30, 0.703 MHz
    await trim_case(dut, "trim_gain_half", 0.5, 1.0e-9, step_y=1)


@cocotb.test()
async def trim_gain_one(dut):
    await trim_case(dut, "trim_gain_one", 1.0, 0.7e-9, step_y=1)


@cocotb.test()
async def trim_gain_double_high_in_band(dut):
    # M = 16 sits 7 % above its band centre, so the unit must go to X
    await trim_case(dut, "trim_gain_double_high_in_band", 2.0, 0.5e-9, modulus=16, step_y=0,
                    scale=0.958)


async def temperature_case(dut, name, comparators):
    """Cold start at -40 C, ramp to 125 C: the band moves from 4 to 3 and lock returns."""
    case = Case(name, dut._log)
    loop = plant()
    loop.temp = -40.0
    bench = Bench(dut, loop)
    bench.window_comparators = comparators
    await cold_start(bench, case, 13)
    check_band(bench, case, 13, -40.0)
    ramp = 30000
    start = bench.cycle

    counts = []

    def heat(b, codes):
        b.loop.temp = min(125.0, -40.0 + 165.0 * (b.cycle - start) / ramp)
        counts.append(int(dut.u_ctrl.last_count.value))

    await bench.run(ramp + 4000, hook=heat)
    lost = bench.first("lock", 0, after=start)
    case.check("lock lost on the ramp", lost is not None)
    if lost is not None:
        # the lock window that ended as lock dropped
        before = counts[lost - start]
        if comparators:
            case.check("band re-picked before the count left 3", abs(before - LOCK_WINDOW) <= 3,
                       f"{before} in the last window")
        else:
            case.check("lock dropped on a count beyond 5", abs(before - LOCK_WINDOW) > 5,
                       f"{before} in the last window")
    if lost is not None:
        again = bench.first("lock", 1, after=lost)
        case.check("lock regained", again is not None and again - lost <= 2000,
                   f"after {None if again is None else again - lost} cycles")
        bands = {codes["band"] for codes in bench.trace[lost:] if codes["pre"]}
        case.check("only neighbouring bands measured", bands <= {3, 4, 5}, f"{sorted(bands)}")
    case.check("locked at 125 C", bench.trace[-1]["lock"] == 1)
    check_band(bench, case, 13, 125.0)
    check_lock_error(bench, case)
    vctrl = bench.vctrl[-1]
    case.check("VCTRL inside its window at 125 C", 0.2 < vctrl < 0.5, f"{vctrl:.3f} V")
    case.check("no cal_fail", not any(bench.series("cal_fail")))
    case.finish()


@cocotb.test()
async def temperature_ramp_window(dut):
    await temperature_case(dut, "temperature_ramp_window", True)


@cocotb.test()
async def temperature_ramp_loss(dut):
    # window comparators held low: only the lock detector sees the drift
    await temperature_case(dut, "temperature_ramp_loss", False)


@cocotb.test()
async def div_stopped(dut):
    """DIV stops after lock: lock drops within two windows, never returns, search, cal_fail."""
    case = Case("div_stopped", dut._log)
    bench = Bench(dut, plant())
    await cold_start(bench, case, 13)
    stop = bench.cycle
    bench.loop.divider = "stopped"
    await bench.run(6000)
    dropped = bench.first("lock", 0, after=stop)
    case.check("lock dropped within two windows", dropped is not None and dropped - stop <= 2 * LOCK_WINDOW + 8,
               f"{None if dropped is None else dropped - stop} cycles")
    case.check("lock never again", dropped is not None and not any(bench.series("lock", dropped)))
    bands = {codes["band"] for codes in bench.trace[stop:] if codes["pre"]}
    case.check("band search again", bands == set(range(8)), f"{sorted(bands)}")
    failed = bench.first("cal_fail", 1, after=stop)
    case.check("cal_fail", failed is not None)
    if failed is not None:
        held = bench.trace[failed:]
        case.check("codes held", len({(c["band"], c["trim"], c["step"], c["pre"]) for c in held}) == 1)
    check_lock_after_fail(bench, case)
    case.finish()


@cocotb.test()
async def div_slow(dut):
    """DIV 12.5 % slow after lock, the modulo-32 alias of 256: lock drops and never returns."""
    case = Case("div_slow", dut._log)
    bench = Bench(dut, plant())
    await cold_start(bench, case, 13)
    stop = bench.cycle
    bench.loop.divider = "fixed"
    bench.loop.ratio = 0.875
    await bench.run(8000)
    dropped = bench.first("lock", 0, after=stop)
    case.check("lock dropped within two windows", dropped is not None and dropped - stop <= 2 * LOCK_WINDOW + 8,
               f"{None if dropped is None else dropped - stop} cycles")
    case.check("lock never again", dropped is not None and not any(bench.series("lock", dropped)))
    case.finish()


@cocotb.test()
async def div_rates(dut):
    """DIV unrelated to REF at 0.93, 0.995, 1, 1.07 and 2.4 f_ref: band counts within 1."""
    case = Case("div_rates", dut._log)
    for ratio in (0.93, 0.995, 1.0, 1.07, 2.4):
        loop = plant()
        loop.divider = "fixed"
        loop.ratio = ratio
        bench = Bench(dut, loop)
        counts = []

        def sample(b, codes):
            counts.append(int(dut.u_ctrl.last_count.value))

        await bench.begin(16)
        await bench.run(1500, hook=sample)
        seen = sorted(set(counts) - {0})
        expected = 128 * ratio
        case.check(f"counts at {ratio} f_ref", len(seen) >= 1 and all(abs(c - expected) <= 1 for c in seen),
                   f"{seen}, expected {expected:.1f}")
    case.finish()


async def static_error_case(dut, name, error):
    """The loop settles 0.7 % off f_ref: lock asserts and holds, and the trim still lands."""
    case = Case(name, dut._log)
    bench = Bench(dut, plant(error=error))
    await cold_start(bench, case, 13)
    check_bandwidth(bench, case)
    await bench.run(2 * LOCK_WINDOW)
    count = bench.count(len(bench.edges) - LOCK_WINDOW, len(bench.edges))
    expected = LOCK_WINDOW * (1 + error)
    case.check("the loop sits at the error", abs(count - expected) <= 1.5, f"{count}, {expected:.1f}")
    case.check("lock held", all(bench.series("lock", len(bench.trace) - 2 * LOCK_WINDOW)))
    case.finish()


@cocotb.test()
async def static_error_fast(dut):
    await static_error_case(dut, "static_error_fast", 0.007)


@cocotb.test()
async def static_error_slow(dut):
    await static_error_case(dut, "static_error_slow", -0.007)


@cocotb.test()
async def m_out_of_range(dut):
    """M = 9, 17, 0 and 31 are refused: p, s, band and lock stay."""
    case = Case("m_out_of_range", dut._log)
    bench = Bench(dut, plant())
    await cold_start(bench, case, 13)
    before = dict(bench.trace[-1])
    for value in (9, 17, 0, 31):
        dut.m.value = value
        await bench.run(300)
        codes = bench.trace[-1]
        case.check(f"M = {value} refused", (codes["p"], codes["s"], codes["band"]) == (6, 1, before["band"]),
                   f"p={codes['p']} s={codes['s']} band={codes['band']}")
    written = len(bench.trace) - 1200
    case.check("lock held", all(bench.series("lock", written)))
    case.check("no preset", not any(bench.series("pre", written)))
    dut.m.value = 13
    case.finish()


@cocotb.test()
async def cal_fail_band_reach(dut):
    """Every band far below 4 GHz: cal_fail after the search, codes held, never lock."""
    case = Case("cal_fail_band_reach", dut._log)
    bench = Bench(dut, plant(scale=0.55))
    await bench.begin(16)
    failed = await bench.run(4000, stop=until_fail)
    case.check("cal_fail after the search", failed)
    mark = bench.cycle
    await bench.run(2000)
    held = bench.trace[mark:]
    case.check("codes held", len({(c["band"], c["trim"], c["step"], c["pre"]) for c in held}) == 1)
    case.check("preset released", bench.trace[-1]["pre"] == 0)
    case.check("never lock", not any(bench.series("lock")))
    case.check("no cal_done", not any(bench.series("cal_done")))
    check_lock_after_fail(bench, case)
    case.finish()


async def trim_fail_case(dut, name, path, gain=1.0, view=None, trim_at_fail=None):
    """The trim cannot succeed: cal_fail from the state named by path, lock low from then on,
    codes held and STEP off, and with trim_at_fail, the codes held at that trim code."""
    case = Case(name, dut._log)
    bench = Bench(dut, plant(gain=gain))
    bench.plant_view = view
    states = []

    def watch(b, codes):
        states.append(b.state())

    await bench.begin(13)
    failed = await bench.run(COLD_LIMIT, hook=watch, stop=until_fail)
    case.check("cal_fail after the trim", failed and bench.first("step", 1) is not None)
    case.check(f"cal_fail from {path}", failed and len(states) > 1 and states[-2] == path,
               f"from {states[-2] if len(states) > 1 else None}")
    mark = bench.cycle
    await bench.run(2000)
    held = bench.trace[mark:]
    case.check("codes held", len({(c["band"], c["trim"], c["step"], c["pre"]) for c in held}) == 1)
    case.check("step off", bench.trace[-1]["step"] == 0)
    case.check("no cal_done", not any(bench.series("cal_done")))
    if trim_at_fail is not None:
        case.check(f"cal_fail at TRIM {trim_at_fail}", bench.trace[-1]["trim"] == trim_at_fail,
                   f"TRIM {bench.trace[-1]['trim']}")
    check_lock_after_fail(bench, case)
    case.finish()


@cocotb.test()
async def cal_fail_trim_range(dut):
    # Gain 0.2 needs TRIM 80, but a toggle window of 512 cycles is shorter than a few of this
    # loop's time constants, so the measured lag falls short and the code computed lies between
    # 39 and 63, refused when it is applied rather than by the division's range test.
    await trim_fail_case(dut, "cal_fail_trim_range", "TRIM_APPLY", gain=0.2)


@cocotb.test()
async def cal_fail_trim_low(dut):
    # gain 3 needs TRIM 5, below TRIM_LOWEST; the estimate taken at TRIM 16 sends the trim to the
    # lowest code, and the one taken there ends the calibration
    await trim_fail_case(dut, "cal_fail_trim_low", "TRIM_APPLY", gain=3.0, trim_at_fail=8)


@cocotb.test()
async def trim_low_first_estimate(dut):
    # The plant's charging current at code 16 is that of code 22, as a top bit too large by 3/8
    # would give, so the estimate taken at TRIM 16 lies near 6, below TRIM_LOWEST, while gain 1.87
    # needs code 8 (7.98 on the plant's straight current). That estimate must not end the
    # calibration: the trim goes to code 8, measures there, and ends at 8.
    case = Case("trim_low_first_estimate", dut._log)
    bench = Bench(dut, plant(gain=1.87, tau=0.5e-9))
    bench.plant_view = lambda codes: {**codes, "trim": 22 if codes["trim"] == 16 else codes["trim"]}
    await cold_start(bench, case, 13)
    trim = check_bandwidth(bench, case)
    case.check("TRIM 8", trim == 8, f"TRIM {trim}")
    start = bench.first("step", 1)
    if start is not None:
        codes = [c["trim"] for c in bench.trace[start:]]
        case.check("TRIM falls from 16 to 8 one code at a time",
                   all(later in (earlier, earlier - 1) for earlier, later in zip(codes, codes[1:]))
                   and codes[0] == 16 and codes[-1] == 8, f"{sorted(set(codes), reverse=True)}")
        steps = bench.rises("step", start - 1)
        case.check("two passes, one at 16 and one at 8", steps == 18, f"{steps} STEP rises")
    await bench.run(LOCK_WINDOW)
    check_lock_error(bench, case)
    check_lock_windows(bench, case)
    case.finish()


@cocotb.test()
async def cal_fail_step_lost(dut):
    # STEP never reaches the converter, so the step moves nothing
    await trim_fail_case(dut, "cal_fail_step_lost", "TRIM_LAG", view=lambda codes: {**codes, "step": 0})


@cocotb.test()
async def reset_in_trim(dut):
    """rst_n low in the middle of the trim: reset values at once, then a full cold start."""
    case = Case("reset_in_trim", dut._log)
    bench = Bench(dut, plant())
    await bench.begin(13)
    await bench.run(COLD_LIMIT, stop=lambda b, codes: b.rises("step", len(b.trace) - 2) > 0)
    await bench.run(1000)
    case.check("trim under way", bench.first("step", 1) is not None and not bench.trace[-1]["cal_done"])
    during = await bench.reset_pulse(10)
    reset = {"band": 3, "trim": 16, "step": 0, "step_y": 0, "pre": 0, "en_core": 0, "lock": 0,
             "cal_done": 0, "cal_fail": 0}
    case.check("reset values while rst_n is low",
               during is not None and all(during[key] == value for key, value in reset.items()),
               f"{during}")
    mark = bench.cycle
    done = await bench.run(COLD_LIMIT, stop=until_locked_and_trimmed)
    case.check("cold start again after release", done and bench.trace[-1]["cal_done"]
               and not bench.trace[-1]["cal_fail"])
    bands = {codes["band"] for codes in bench.trace[mark:] if codes["pre"]}
    case.check("band search again", bands == set(range(8)), f"{sorted(bands)}")
    check_bandwidth(bench, case)
    case.finish()


@cocotb.test()
async def div_dropping(dut):
    """The divider drops counts above the lock point: back to band search, never lock; lock after repair."""
    case = Case("div_dropping", dut._log)
    bench = Bench(dut, plant())
    await cold_start(bench, case, 13)
    fault = bench.cycle
    bench.loop.divider = "drop"
    bench.loop.drop_above = 0.98 * 13 * 250e6
    await bench.run(6000)
    dropped = bench.first("lock", 0, after=fault)
    case.check("lock dropped", dropped is not None)
    bands = {codes["band"] for codes in bench.trace[fault:] if codes["pre"]}
    case.check("band search again", bands == set(range(8)), f"{sorted(bands)}")
    case.check("no lock while dropping", dropped is not None and not any(bench.series("lock", dropped)))
    bench.loop.divider = "normal"
    repair = bench.cycle
    locked = await bench.run(6000, stop=lambda b, codes: codes["lock"])
    case.check("lock after repair", locked, f"{bench.cycle - repair} cycles")
    case.finish()


def table_error(bench):
    """Worst distance of the band table from the ring's centres, in oscillator cycles over 128
    REF cycles."""
    table = bench.table()
    centres = [bench.loop.ring.centre(band) * 128 / 250e6 for band in range(8)]
    return max(abs(entry - centre) for entry, centre in zip(table, centres)), table


async def after_write(bench, case, write, modulus, band_before):
    """Lock and a finished trim at the new M from the table, without a band search."""
    done = await bench.run(COLD_LIMIT, stop=until_locked_and_trimmed)
    program, swallow = divmod(modulus, 2)
    codes = bench.trace[-1]
    case.check("no cal_fail after the write", not any(bench.series("cal_fail", write + 8)))
    case.check("locked and trimmed at the new M", done and codes["lock"] and codes["cal_done"],
               f"after {bench.cycle - write} cycles")
    case.check("p and s of the new M", (codes["p"], codes["s"]) == (program, swallow))
    check_band(bench, case, modulus)
    bands = {c["band"] for c in bench.trace[write:] if c["pre"]}
    case.check("no band search after the write", bands <= {band_before, codes["band"]}, f"{sorted(bands)}")
    check_bandwidth(bench, case)
    await bench.run(LOCK_WINDOW)
    check_lock_error(bench, case)
    check_lock_windows(bench, case, write)


@cocotb.test()
async def m_write_in_arithmetic(dut):
    """M from 15 to 10 while the trim computes: p, s and the band change together at the next
    cycle, the trim starts again at M = 10 and finishes, and cal_fail stays low."""
    case = Case("m_write_in_arithmetic", dut._log)
    bench = Bench(dut, plant())
    marks = {}
    states = []

    def write(b, codes):
        state = b.state()
        if "write" not in marks and state == "TRIM_LAG":
            dut.m.value = 10
            marks["write"] = b.cycle
            marks["band"] = codes["band"]
        if "write" in marks and "taken" not in marks:
            states.append(state)
            if codes["p"] == 5:
                marks["taken"] = b.cycle

    await bench.begin(15)
    await bench.run(COLD_LIMIT, hook=write, stop=lambda b, codes: "taken" in marks or codes["cal_fail"])
    case.check("M written in the trim's arithmetic", "taken" in marks
               and set(states[:-1]) <= set(ARITHMETIC) and states[-1] == "PICK", f"{states}")
    if "taken" in marks:
        case.check("p and s within 4 cycles", marks["taken"] - marks["write"] <= 4,
                   f"{marks['taken'] - marks['write']} cycles")
        case.check("STEP off", bench.trace[-1]["step"] == 0)
        await after_write(bench, case, marks["write"], 10, marks["band"])
    case.finish()


@cocotb.test()
async def m_write_in_search(dut):
    """M from 16 to 12 inside band 2's count: M is taken when that count is stored, every table
    entry matches the ring, and the search's own pick serves the new M."""
    case = Case("m_write_in_search", dut._log)
    bench = Bench(dut, plant())
    marks = {}

    def write(b, codes):
        if codes["pre"] and codes["band"] == 2 and "band" not in marks:
            marks["band"] = b.cycle
        if "band" in marks and "write" not in marks and b.cycle == marks["band"] + 60:
            dut.m.value = 12
            marks["write"] = b.cycle
            marks["state"] = b.state()
            marks["counting"] = int(dut.u_ctrl.counting.value)

    await bench.begin(16)
    await bench.run(3000, hook=write, stop=lambda b, codes: "write" in marks)
    case.check("M written inside band 2's count", marks.get("state") == "SEARCH_COUNT"
               and marks.get("counting") == 1, f"{marks}")
    await bench.run(400)
    changed = bench.first("p", 6, after=marks.get("write", 0))
    case.check("p and s change as band 3 is selected", changed is not None
               and bench.trace[changed]["band"] == 2 and bench.trace[changed + 1]["band"] == 3,
               f"p changed at {changed}")
    done = await bench.run(COLD_LIMIT, stop=until_locked_and_trimmed)
    case.check("locked and trimmed", done and not bench.trace[-1]["cal_fail"])
    check_search(bench, case)
    check_band(bench, case, 12)
    # one DIV count at M = 16 and a little
    error, table = table_error(bench)
    case.check("band table within one count of the ring", error <= 18, f"{table}, {error:.1f}")
    check_bandwidth(bench, case)
    check_lock_windows(bench, case)
    case.finish()


@cocotb.test()
async def m_write_in_fail(dut):
    """Every band too slow for M = 16 gives cal_fail; a write of M = 10, which the slowed ring
    reaches, clears it, picks the band from the table and locks."""
    case = Case("m_write_in_fail", dut._log)
    bench = Bench(dut, plant(scale=0.55))
    await bench.begin(16)
    failed = await bench.run(4000, stop=until_fail)
    case.check("cal_fail at M = 16", failed)
    await bench.run(200)
    check_lock_after_fail(bench, case)
    write = bench.cycle
    band = bench.trace[-1]["band"]
    dut.m.value = 10
    await bench.run(12)
    case.check("cal_fail cleared by the write", bench.trace[-1]["cal_fail"] == 0)
    await after_write(bench, case, write, 10, band)
    case.finish()


@cocotb.test()
async def en_low_in_band_count(dut):
    """EN low inside band 2's count and high again: the new cold start stores the same table and
    picks the same band as a clean cold start, and locks."""
    case = Case("en_low_in_band_count", dut._log)

    def released(b, codes):
        return b.first("pre", 1) is not None and not codes["pre"]

    clean = Bench(dut, plant())
    await clean.begin(13)
    await clean.run(3000, stop=released)
    clean_table, clean_band = clean.table(), clean.trace[-1]["band"]

    bench = Bench(dut, plant())
    await bench.begin(13)
    await bench.run(3000, stop=lambda b, codes: codes["pre"] and codes["band"] == 2
                    and int(dut.u_ctrl.counting.value) == 1)
    await bench.run(40)
    case.check("EN falls inside band 2's count", bench.state() == "SEARCH_COUNT"
               and int(dut.u_ctrl.counting.value) == 1)
    dut.en.value = 0
    await bench.run(50)
    case.check("counting clear with EN low", int(dut.u_ctrl.counting.value) == 0)
    dut.en.value = 1
    mark = bench.cycle
    await bench.run(3000, stop=lambda b, codes: b.first("pre", 1, after=mark) is not None and not codes["pre"])
    table = bench.table()
    worst = max(abs(a - b) for a, b in zip(table, clean_table))
    case.check("table as a clean cold start's within one count", worst <= 14,
               f"{table} against {clean_table}")
    case.check("band as a clean cold start's", bench.trace[-1]["band"] == clean_band,
               f"band {bench.trace[-1]['band']}, clean {clean_band}")
    done = await bench.run(COLD_LIMIT, stop=until_locked_and_trimmed)
    case.check("locked and trimmed", done and not bench.trace[-1]["cal_fail"])
    check_bandwidth(bench, case)
    case.finish()
