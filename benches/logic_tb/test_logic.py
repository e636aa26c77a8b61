#------------------------------------------------------------------------------
# test_logic.py  rq_ctl in cocotb with its loops closed around the model
#------------------------------------------------------------------------------
import json
import os

import cocotb
from cocotb.triggers import Timer

import harness as hn
from model import Fit, Loop

A_CTRL, A_BAND, A_THR, A_STATUS = 0, 1, 2, 3
S_IDLE, S_SETTLE, S_PRESET, S_SEARCH, S_ACQUIRE, S_LOCKED, S_HOLDOFF = range(7)
OUTPUTS = ["preset", "pfd_req", "coarse_en", "band", "thr", "dcc_en", "clr", "locked", "lol",
           "cal_fail", "state", "reg_rdata"]
COLD_LIMIT_US = 4.0
HOLD_CYCLES = 64
SYNC_CYCLES = 3          # a clock change reaches the status through the synchronisers


def ctrl_word(en=1, auto_band=1, dcc_en=1, coarse_in_lock=0, warm=0):
    return en | auto_band << 1 | dcc_en << 2 | coarse_in_lock << 3 | warm << 4


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------
class Bench:
    """The logic's loops closed around the model, stepped one clk_ctl cycle at a time."""

    def __init__(self, dut, record):
        self.dut = dut
        self.record = record
        self.loop = None
        self.fit = None
        self.cycles = 0
        self.harmonic_locks = 0
        self.harmonic_run = 0
        self.unknown = 0
        self.broken = 0
        self.last = None
        self.write = None

    # ---- outputs ----
    def outputs(self):
        values = {}
        for name in OUTPUTS:
            v = getattr(self.dut, name).value
            if not v.is_resolvable:
                self.unknown += 1
                values[name] = 0
            else:
                values[name] = int(v)
        return values

    def drive(self, late=0, harm0=0, harm1=0, inwin=0, cact_up=0, cact_dn=0):
        d = self.dut
        d.late.value, d.harm0.value, d.harm1.value = late, harm0, harm1
        d.inwin.value, d.cact_up.value, d.cact_dn.value = inwin, cact_up, cact_dn

    # ---- reset ----
    async def reset(self, fit, f_ref, ctrl, band=0, thr=0, vctl=0.0):
        d = self.dut
        self.fit = fit
        self.loop = Loop(fit, f_ref, vctl=vctl)
        self.catch = hn.Catchers()
        self.cycles = 0
        d.clk_ctl.value = 0
        d.rstb.value = 0
        d.strap_ctrl.value = ctrl
        d.strap_band.value = band
        d.strap_thr.value = thr
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.reg_we.value = 0
        self.drive()
        await Timer(2, unit="ns")
        self.outputs()
        d.rstb.value = 1
        await Timer(2, unit="ns")
        self.last = self.outputs()

    # ---- one clk_ctl cycle ----
    async def step(self):
        d, loop = self.dut, self.loop
        o = self.outputs()
        if o["preset"] and o["pfd_req"] or o["coarse_en"] and not o["pfd_req"]:
            self.broken += 1
        band = o["band"]
        up = dn = False
        for _ in range(hn.REF_PER_CTL):
            r = loop.cycle(bool(o["preset"]), bool(o["pfd_req"]), bool(o["coarse_en"]), band,
                           o["thr"])
            up |= r["upc"]
            dn |= r["dnc"]
        cact_up, cact_dn = self.catch.cycle(o["clr"], up, dn)
        rt = loop.retime(band)
        self.drive(rt["late"], rt["harm0"], rt["harm1"], rt["inwin"], cact_up, cact_dn)
        if self.write is not None:
            d.reg_addr.value, d.reg_wdata.value = self.write
            d.reg_we.value = 1
        half = round(hn.REF_PER_CTL * loop.T / 2 * 1e12)
        d.clk_ctl.value = 1
        await Timer(half, unit="ps")
        d.reg_we.value = 0
        self.write = None
        d.clk_ctl.value = 0
        await Timer(half, unit="ps")
        self.cycles += 1
        self.last = self.outputs()
        if self.last["locked"] and abs(loop.delay_s(self.last["band"]) - loop.T) > loop.T / 4:
            self.harmonic_run += 1
            if self.harmonic_run > SYNC_CYCLES:
                self.harmonic_locks += 1
        else:
            self.harmonic_run = 0
        return self.last

    async def run(self, n):
        for _ in range(n):
            await self.step()
        return self.last

    async def run_until(self, cond, limit):
        for _ in range(limit):
            if cond(self.last):
                return True
            await self.step()
        return cond(self.last)

    async def write_reg(self, addr, data):
        self.write = (addr, data)
        await self.step()

    async def read_reg(self, addr):
        self.dut.reg_addr.value = addr
        await Timer(1, unit="ps")
        v = self.dut.reg_rdata.value
        return int(v) if v.is_resolvable else -1

    # ---- figures ----
    def error_s(self):
        return self.loop.delay_s(self.last["band"]) - self.loop.T

    def time_us(self):
        return self.cycles * hn.REF_PER_CTL * self.loop.T * 1e6

    def lock_point(self):
        """Locked at delay T in window with the model's vctl inside the fit's control window;
        the condition and a detail for the record."""
        fit, o = self.fit, self.last
        in_window = abs(self.error_s()) < fit.inwin_delta
        vctl_ok = fit.v_lo <= self.loop.vctl <= fit.v_hi
        detail = (f"band {o['band']}, error {self.error_s() * 1e12:.1f} ps, vctl "
                  f"{self.loop.vctl:.3f} V in {fit.v_lo:.3f} .. {fit.v_hi:.3f} V")
        return bool(o["locked"]) and in_window and vctl_ok, detail

    def check_clean(self, case):
        self.record(case, "no unknown output", self.unknown == 0, f"{self.unknown} unknown reads")
        self.record(case, "preset never with pfd_req, coarse_en only with pfd_req",
                    self.broken == 0, f"{self.broken} cycles broken")
        self.record(case, f"never locked away from delay T past {SYNC_CYCLES} cycles",
                    self.harmonic_locks == 0, f"{self.harmonic_locks} cycles locked at a harmonic")
        self.unknown = self.broken = self.harmonic_locks = 0


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------
async def cold_start(b, case, fit, f_ref, thr=0, hold=HOLD_CYCLES):
    await b.reset(fit, f_ref, ctrl_word(), thr=thr)
    done = await b.run_until(lambda o: o["locked"], 1000)
    t_us = b.time_us()
    want = hn.expected_band(fit, f_ref)
    b.record(case, "locks", done, f"state {b.last['state']} after {b.cycles} cycles")
    b.record(case, f"within {COLD_LIMIT_US} us", done and t_us <= COLD_LIMIT_US, f"{t_us:.3f} us")
    b.record(case, "band chosen by the search rule", b.last["band"] == want,
             f"band {b.last['band']}, rule {want}")
    b.record(case, "locked in window", abs(b.error_s()) < fit.inwin_delta,
             f"error {b.error_s() * 1e12:.1f} ps")
    b.record(case, "lock vctl inside the control window", fit.v_lo <= b.loop.vctl <= fit.v_hi,
             f"vctl {b.loop.vctl:.3f} V")
    b.record(case, "no cal_fail, no lol", not b.last["cal_fail"] and not b.last["lol"],
             f"cal_fail {b.last['cal_fail']}, lol {b.last['lol']}")
    if done and hold:
        held = True
        for _ in range(hold):
            o = await b.step()
            held &= bool(o["locked"]) and not o["lol"]
        b.record(case, f"holds lock {hold} cycles", held, f"error {b.error_s() * 1e12:.2f} ps")
    b.check_clean(case)
    return t_us if done else None


async def cal_fail_case(b, case, fit, f_ref):
    await b.reset(fit, f_ref, ctrl_word())
    seen_lock = False
    failed = await b.run_until(lambda o: o["cal_fail"], 400)
    seen_lock = b.harmonic_locks > 0
    b.record(case, "cal_fail rises", failed, f"after {b.cycles} cycles, state {b.last['state']}")
    retried = await b.run_until(lambda o: o["state"] == S_PRESET, 100)
    b.record(case, "retries from preset after a hold-off", retried, f"state {b.last['state']}")
    locked = False
    for _ in range(200):
        locked |= bool((await b.step())["locked"])
    b.record(case, "never locks", not locked and not seen_lock, "")
    b.record(case, "cal_fail sticky", bool(b.last["cal_fail"]), "")
    b.check_clean(case)


async def clock_change(b, case, fit, f_from, f_to):
    """Lock at f_from, stop the clock for 1 us, return at f_to; cycles to lol and the relock
    time (us, from the clock's return) or None."""
    mhz_from, mhz_to = f"{f_from / 1e6:.0f} MHz", f"{f_to / 1e6:.0f} MHz"
    await b.reset(fit, f_from, ctrl_word())
    await b.run_until(lambda o: o["locked"], 400)
    await b.run(16)
    ok, detail = b.lock_point()
    b.record(case, f"locks at {mhz_from}", ok, detail)
    b.loop.pause(1e-6)
    b.loop.set_fref(f_to)
    start, start_us = b.cycles, b.time_us()
    lost = await b.run_until(lambda o: o["lol"], 100)
    to_lol = b.cycles - start
    b.record(case, f"lol after the clock returns at {mhz_to}", lost,
             f"{to_lol} cycles, state {b.last['state']}")
    relocked = await b.run_until(lambda o: o["locked"], 400)
    relock_us = b.time_us() - start_us
    want = hn.expected_band(fit, f_to)
    b.record(case, "relocks", relocked, f"state {b.last['state']}, {relock_us:.3f} us")
    b.record(case, "relock in the search's band", b.last["band"] == want,
             f"band {b.last['band']}, rule {want}")
    ok, detail = b.lock_point()
    b.record(case, "relock at delay T, not 2T, vctl in the control window", relocked and ok,
             detail)
    await b.run(32)
    b.record(case, "holds lock", bool(b.last["locked"]), "")
    b.check_clean(case)
    return (to_lol if lost else None), (relock_us if relocked else None)


async def harmonic(b, case, fit):
    await b.reset(fit, 400e6, ctrl_word())
    await b.run_until(lambda o: o["locked"], 400)
    await b.run(16)
    ok, detail = b.lock_point()
    b.record(case, "locks at 400 MHz", ok, detail)
    # the clock returns at twice the rate and the PFDs pair each clk360 edge with the clk0
    # edge two periods on: the coarse pump is silent and the line is in window at 2T
    b.loop.pause(1e-6)
    b.loop.set_fref(800e6)
    b.loop.pairing = 2
    start = b.cycles
    lost = await b.run_until(lambda o: o["lol"], 20)
    b.record(case, "lol from the harmonic samplers at 2T", lost and not b.last["locked"],
             f"{b.cycles - start} cycles")
    relocked = await b.run_until(lambda o: o["locked"], 400)
    ok, detail = b.lock_point()
    b.record(case, "relocks at delay T in the search's band, vctl in the control window",
             relocked and ok and b.last["band"] == hn.expected_band(fit, 800e6), detail)
    b.check_clean(case)


async def pinned(b, case, scale):
    fit = hn.short_band_fit(scale)
    f_ref = 515e6
    await b.reset(fit, f_ref, ctrl_word())
    await b.run_until(lambda o: o["state"] == S_ACQUIRE, 200)
    b.record(case, "search picks band 1", b.last["band"] == 1, f"band {b.last['band']}")
    start = b.cycles
    stepped = await b.run_until(lambda o: o["state"] == S_PRESET, 40)
    b.record(case, "steps up to band 2 with a re-preset", stepped and b.last["band"] == 2,
             f"band {b.last['band']} {b.cycles - start} cycles after release")
    done = await b.run_until(lambda o: o["locked"], 200)
    ok, detail = b.lock_point()
    b.record(case, "locks in band 2, vctl in the control window",
             done and ok and b.last["band"] == 2, detail)
    b.record(case, "no cal_fail", not b.last["cal_fail"], "")
    b.check_clean(case)


async def pinned_band0(b, case):
    """A warm start in band 0 with band steps allowed, the line at the window's top and the
    input above band 0's range: pinned UP with no faster band, so the attempt must time out
    in band 0 and never step to a slower one."""
    fit = hn.window_limited(Fit.nominal())
    f_ref = hn.above_band0(fit)
    await b.reset(fit, f_ref, ctrl_word(warm=1), band=0, vctl=fit.v_hi)
    bands, states, up_seen, release, locked = set(), [], False, None, False
    for _ in range(120):
        o = await b.step()
        locked |= bool(o["locked"])
        if o["state"] == S_ACQUIRE:
            bands.add(o["band"])
            up_seen |= bool(b.dut.cact_up.value)
            if release is None:
                release = b.cycles
        if not states or states[-1] != o["state"]:
            states.append(o["state"])
        if o["cal_fail"]:
            break
    release = b.cycles if release is None else release
    b.record(case, "coarse UP while pinned", up_seen, "")
    b.record(case, "no band step from band 0", bands == {0} and S_PRESET not in states,
             f"bands {sorted(bands)}, states {states}")
    b.record(case, "cal_fail at the time-out", bool(b.last["cal_fail"]) and
             b.last["state"] == S_HOLDOFF and abs(b.cycles - release - 64) <= 1,
             f"{b.cycles - release} cycles after release, state {b.last['state']}")
    retried = await b.run_until(lambda o: o["state"] == S_PRESET, 100)
    b.record(case, "retries from preset after a hold-off", retried, f"state {b.last['state']}")
    for _ in range(100):
        locked |= bool((await b.step())["locked"])
    b.record(case, "never locks", not locked, "")
    b.check_clean(case)


async def lasting_error(b, case, fit):
    await b.reset(fit, 550e6, ctrl_word())
    await b.run_until(lambda o: o["locked"], 400)
    await b.run(16)
    ok, detail = b.lock_point()
    b.record(case, "locked before the error", ok, detail)
    b.loop.offset_s = 40e-12
    start = b.cycles
    lost = await b.run_until(lambda o: o["lol"], 60)
    b.record(case, "lol rises under a lasting 40 ps error", lost and not b.last["locked"],
             f"{b.cycles - start} cycles")
    b.loop.offset_s = 0.0
    b.check_clean(case)


async def registers(b, case, fit):
    await b.reset(fit, 550e6, ctrl_word(), band=2, thr=1)
    await b.run(3)
    b.record(case, "CTRL reads its strap", await b.read_reg(A_CTRL) == ctrl_word(), "")
    b.record(case, "BAND reads its strap", await b.read_reg(A_BAND) == 2, "")
    b.record(case, "THR reads its strap", await b.read_reg(A_THR) == 1, "")
    await b.run_until(lambda o: o["locked"], 400)
    ok, detail = b.lock_point()
    b.record(case, "locks", ok, detail)
    status = await b.read_reg(A_STATUS)
    b.record(case, "STATUS: locked, band in use, state", status == (S_LOCKED << 8 |
             b.last["band"] << 4 | 1), f"{status:#06x}")
    ok = True
    for code in (3, 2, 1, 0):
        await b.write_reg(A_THR, code)
        o = await b.run(2)
        ok &= (await b.read_reg(A_THR)) == code and o["thr"] == 0 and bool(o["locked"])
    b.record(case, "THR writes while locked: read back, code 0 in lock, lock held", ok, "")
    await b.write_reg(A_CTRL, ctrl_word(coarse_in_lock=1))
    await b.write_reg(A_THR, 2)
    o = await b.run(2)
    b.record(case, "coarse_in_lock: pump on and THR in lock", o["coarse_en"] == 1 and
             o["thr"] == 2 and bool(o["locked"]), f"coarse_en {o['coarse_en']}, thr {o['thr']}")
    await b.write_reg(A_CTRL, ctrl_word())
    o = await b.run(2)
    b.record(case, "coarse_in_lock cleared: pump off, code 0", o["coarse_en"] == 0 and
             o["thr"] == 0 and bool(o["locked"]), "")
    band = b.last["band"]
    await b.write_reg(A_BAND, (band + 2) % 4)
    o = await b.run(16)
    b.record(case, "BAND write leaves a lock alone", bool(o["locked"]) and o["band"] == band, "")
    await b.write_reg(A_CTRL, ctrl_word(dcc_en=0))
    o = await b.run(2)
    b.record(case, "dcc_en off by CTRL", o["dcc_en"] == 0 and bool(o["locked"]), "")
    await b.write_reg(A_CTRL, ctrl_word(en=0))
    o = await b.run(2)
    b.record(case, "en off: idle", o["state"] == S_IDLE and not o["pfd_req"] and
             not o["preset"] and not o["locked"] and o["dcc_en"] == 1, f"state {o['state']}")
    await b.write_reg(A_CTRL, ctrl_word())
    done = await b.run_until(lambda o: o["locked"], 400)
    ok, detail = b.lock_point()
    b.record(case, "en on: cold start relocks", done and ok and
             b.last["band"] == hn.expected_band(fit, 550e6), detail)
    b.loop.offset_s = 40e-12
    await b.run_until(lambda o: o["lol"], 60)
    b.loop.offset_s = 0.0
    await b.run_until(lambda o: o["locked"], 400)
    ok, detail = b.lock_point()
    b.record(case, "lol sticky after relock", bool(b.last["lol"]) and ok, detail)
    await b.write_reg(A_STATUS, 0b010)
    b.record(case, "STATUS write clears lol", not b.last["lol"] and bool(b.last["locked"]), "")
    b.check_clean(case)


async def thresholds(b, case, fit):
    for code in range(4):
        await b.reset(fit, 550e6, ctrl_word(), thr=code)
        seen = set()
        for _ in range(200):
            o = await b.step()
            if o["state"] == S_ACQUIRE:
                seen.add(o["thr"])
            if o["locked"]:
                break
        b.record(case, f"code {code}: THR drives thr in acquisition", seen == {code}, f"{seen}")
        ok, detail = b.lock_point()
        b.record(case, f"code {code}: locks", ok, f"{b.time_us():.3f} us, {detail}")
        b.record(case, f"code {code}: code 0 in lock", b.last["thr"] == 0, "")
    b.check_clean(case)


#------------------------------------------------------------------------------
# Entry
#------------------------------------------------------------------------------
@cocotb.test()
async def logic_bench(dut):
    mode = os.environ["RQ_MODE"]
    out = {"checks": [], "figures": {}, "complete": False}

    def record(case, name, ok, detail):
        out["checks"].append([case, name, bool(ok), detail])

    b = Bench(dut, record)
    if mode == "cold_start":
        fit = Fit.from_json(os.environ["RQ_FIT"])
        t_us = await cold_start(b, "cold_start", fit, float(os.environ["RQ_FREF"]), hold=0)
        if t_us is not None:
            out["figures"]["cold_start_us"] = t_us
    else:
        for label, fit in hn.corner_fits():
            for f_ref in (400e6, 550e6, 700e6):
                t_us = await cold_start(b, f"cold_start {label} {f_ref / 1e6:.0f} MHz", fit, f_ref)
                if t_us is not None:
                    out["figures"][f"cold_start_us {label} {f_ref / 1e6:.0f}"] = t_us
        narrow = hn.narrow_fit()
        await cold_start(b, "cold_start test line 550 MHz", narrow, 550e6)
        for f_ref in (350e6, 800e6):
            await cal_fail_case(b, f"cal_fail test line {f_ref / 1e6:.0f} MHz", narrow, f_ref)
        for label, fit in hn.corner_fits():
            for f_from, f_to in ((400e6, 700e6), (700e6, 400e6)):
                name = f"{label} {f_from / 1e6:.0f} to {f_to / 1e6:.0f}"
                to_lol, relock_us = await clock_change(
                    b, f"clock stops at {f_from / 1e6:.0f} MHz, returns at "
                    f"{f_to / 1e6:.0f} MHz, {label}", fit, f_from, f_to)
                if to_lol is not None:
                    out["figures"][f"clock_change_lol_cycles {name}"] = to_lol
                if relock_us is not None:
                    out["figures"][f"clock_change_relock_us {name}"] = relock_us
        nominal = Fit.nominal()
        await harmonic(b, "clock returns at 800 MHz, PFDs paired at 2T", nominal)
        await pinned(b, "pinned acquisition, coarse pump held", 0.75)
        await pinned(b, "pinned acquisition, fine pump held below Td", 0.85)
        await pinned_band0(b, "pinned acquisition at band 0, input above its range")
        await lasting_error(b, "lasting 40 ps error in lock", nominal)
        await registers(b, "register writes while running", nominal)
        await thresholds(b, "threshold codes", nominal)
    out["complete"] = True
    with open(os.environ["RQ_RESULT"], "w") as fh:
        json.dump(out, fh, indent=1)
