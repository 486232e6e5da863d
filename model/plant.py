"""The loop around the logic, advanced one reference cycle at a time."""
import math
from array import array

from .params import MID_CODE, TAP_HI, TAP_LO, TAP_MID, TAP_NONE

# Relinearise the oscillator, at the start of a cycle, after this much movement
# of vc_ring or temperature, so that the frequency stays continuous to about
# 1e-5 at a knee of the curves.
LINEAR_SPAN_V = 0.25e-3
LINEAR_SPAN_C = 0.5


def lag(a0, a1, terms, y0, tau):
    """First-order lag y' = (x - y)/tau driven by x = a0 + a1 t + sum(b exp(-t/s))."""
    shaped = []
    start = a0 - a1 * tau
    for b, s in terms:
        if abs(s - tau) < 1e-3 * tau:
            # equal time constants: move the lag by 0.2 % rather than carry t exp(-t/tau)
            return lag(a0, a1, terms, y0, tau * 1.002)
        shaped.append((b * s / (s - tau), s))
    rest = y0 - start - sum(b for b, _ in shaped)
    shaped.append((rest, tau))
    return start, a1, shaped


def value(a0, a1, terms, t):
    exp = math.exp
    rest = 0
    for b, s in terms:
        rest += b * exp(-t / s)
    return a0 + a1 * t + rest


def integral(a0, a1, terms, t):
    exp = math.exp
    rest = 0
    for b, s in terms:
        rest += b * s * (1.0 - exp(-t / s))
    return a0 * t + 0.5 * a1 * t * t + rest


def fine_jump(params, old, new):
    """Extra ring phase (s of ring time) of a fine code change old to new.

    Keys of params.fine_jump_s are "a-b" for a change from code a to code b. A
    change is looked up as itself, then reversed with its sign turned, and a
    step of one code then by its class: the same codes modulo 128 ("63-64" for
    the sixth bit, "127-128" for a segment boundary).
    """
    jumps = params.fine_jump_s
    if not jumps or old == new:
        return 0.0
    if f"{old}-{new}" in jumps:
        return jumps[f"{old}-{new}"]
    if f"{new}-{old}" in jumps:
        return -jumps[f"{new}-{old}"]
    if abs(new - old) != 1:
        return 0.0
    low = min(old, new) % 128
    key = f"{low}-{low + 1}"
    if key not in jumps:
        return 0.0
    return jumps[key] if new > old else -jumps[key]


class Plant:
    """PFD, pump, filter, follower and ring filter, array, fine filter, dividers, preset and comparators.

    Time is in seconds from the start of the simulation, and reference edges
    reach the PFD at k/f_ref + ref_buffer_delay_s for k = 1, 2, ...  Codes are
    applied by set_codes() at the present time and hold until the next call.

    The ring's current reaches it through a first-order lag, of tau_fine, or
    tau_fine_fast while fine_fast is high, whether a fine step, a band step
    or an operating point's load changed it. The lag's state is self.dac, the
    share of frequency still to come: the array runs at
    frequency(band, fine, vr, temp) * (1 + dac), and dac decays to 0. A code
    change keeps the frequency continuous, and a fine code change's phase
    jump enters as a kick of the same lag, so the ring gains the jump's phase
    over the lag's time constant. The first set_codes() places the plant at
    its codes with the lag settled.
    """

    def __init__(self, params, temp=None, vc=None, phase=0.0):
        p = params
        p.check_fine_path()
        self.params = p
        self.period = 1.0 / p.f_ref
        self.ratios = list(p.ratios)

        # filter and poles
        self.ctot = p.c1 + p.c2
        self.share = p.c1 / self.ctot
        self.tau = p.r1 * p.c1 * p.c2 / self.ctot
        self.tau_follower = 1.0 / (2 * math.pi * p.follower_pole_hz)
        self.tau_ring = 1.0 / (2 * math.pi * p.ring_filter_pole_hz)
        self.fast = True
        self.tau_dac = p.tau_fine_fast
        tau, tau_f, tau_r = self.tau, self.tau_follower, self.tau_ring
        if abs(tau_r - tau_f) < 1e-3 * tau_f or min(abs(tau - tau_f), abs(tau - tau_r)) < 1e-3 * tau:
            # equal time constants: move the ring filter by 0.2 % rather than carry t exp(-t/tau)
            self.tau_ring = tau_r = tau_r * 1.002
        self.gain_f = tau / (tau - tau_f)
        self.gain_fr = self.gain_f * tau / (tau - tau_r)
        self.gain_r = tau_f / (tau_f - tau_r)
        self._free_constants = (tau, tau_f, tau_r, self.gain_f, self.gain_fr, self.gain_r, p.c1, p.c2, self.ctot,
                                self.share, self.period, p.ref_buffer_delay_s, p.feedback_delay_s, p.pump_leak_a)

        # preset onto a tap: two-pole network of the tap resistance, C2, R1 and C1
        g_p, g_1 = 1.0 / p.preset_r_ohm, 1.0 / p.r1
        m00, m01 = -(g_p + g_1) / p.c2, g_1 / p.c2
        m10, m11 = g_1 / p.c1, -g_1 / p.c1
        trace, det = m00 + m11, m00 * m11 - m01 * m10
        root = math.sqrt(trace * trace / 4 - det)
        self.preset_rates = (trace / 2 + root, trace / 2 - root)
        self.preset_vectors = [(m01, lam - m00) for lam in self.preset_rates]

        # comparators and taps
        self.thresholds = [share * p.vdd for share in p.window_shares]
        self.taps = {TAP_LO: p.window_shares[1] * p.vdd, TAP_MID: p.window_shares[2] * p.vdd,
                     TAP_HI: p.window_shares[3] * p.vdd}

        # state
        start = p.window_shares[0] * p.vdd if vc is None else vc
        self.t = 0.0
        self.vc = self.vz = self.vf = self.vr = start
        self.dac = 0.0
        self.phase = phase
        self.divide = self.ratios[0]
        self.up = self.dn = False
        self.up_time = self.dn_time = 0.0
        self.next_ref = 1
        self.fb_pending = []
        self.win = self._compare(0)

        self.temp = p.temp if temp is None else temp
        self.temp_time = 0.0
        self.temp_rate = 0.0

        self.band, self.fine, self.ratio, self.trim = 4, MID_CODE, 0, 3
        self.codes_given = False
        self.tap, self.hold = TAP_NONE, True
        self.icp = p.icp[self.trim]
        self._linear_key = None
        self._linearise()

        # logs: fb edges at the PFD (and the logic), and the PFD's error each cycle
        self.fb_edges = array("d")
        self.error_times = array("d")
        self.errors = array("d")

    # operating conditions

    def temperature(self, t=None):
        t = self.t if t is None else t
        return self.temp + self.temp_rate * (t - self.temp_time)

    def set_temperature(self, temp, rate=0.0):
        """Temperature now (C), changing at rate (C/s) from now on."""
        self.temp, self.temp_time, self.temp_rate = temp, self.t, rate
        self._linear_key = None

    def set_codes(self, band, fine, ratio, trim, tap, hold, fast=False):
        """Apply the logic's codes now; fast is fine_fast, which shorts the fine filter's resistor."""
        p = self.params
        old_fine = self.fine
        self.fast = bool(fast)
        self.tau_dac = p.tau_fine_fast if self.fast else p.tau_fine
        if p.band_lag and (band != self.band or fine != old_fine) and self.codes_given:
            # the ring's new current arrives through the lag, with a fine code change's kick
            temp = self.temperature()
            ratio_now = p.frequency(self.band, old_fine, self.vr, temp) / p.frequency(band, fine, self.vr, temp)
            self.dac = (1.0 + self.dac) * ratio_now - 1.0
            if fine != old_fine:
                self.dac += fine_jump(p, old_fine, fine) / self.tau_dac
        elif not p.band_lag and fine != old_fine and self.codes_given:
            # only the fine path's new share arrives through the lag, with the code change's kick
            temp = self.temperature()
            ratio_now = p.frequency(band, old_fine, self.vr, temp) / p.frequency(band, fine, self.vr, temp)
            self.dac = (1.0 + self.dac) * ratio_now - 1.0
            self.dac += fine_jump(p, old_fine, fine) / self.tau_dac
        if band != self.band or fine != old_fine:
            self.band, self.fine = band, fine
            self._linear_key = None
            self._linearise()
        self.codes_given = True
        self.ratio, self.trim = ratio, trim
        self.icp = p.icp[trim]
        self.tap = tap
        if hold and not self.hold:
            self.up = self.dn = False
        self.hold = hold

    # oscillator

    def _linearise(self):
        temp = self.temperature()
        key = (self.band, self.fine)
        if (key == self._linear_key and abs(self.vr - self.v_lin) < LINEAR_SPAN_V
                and abs(temp - self.temp_lin) < LINEAR_SPAN_C):
            return
        f = self.params.frequency
        self._linear_key = key
        self.v_lin, self.temp_lin = self.vr, temp
        self.f_lin = f(self.band, self.fine, self.vr, temp)
        self.k_v = (f(self.band, self.fine, self.vr + 1e-3, temp) - self.f_lin) / 1e-3
        self.k_t = (f(self.band, self.fine, self.vr, temp + 1.0) - self.f_lin) / 1.0

    def frequency_now(self, dac=None):
        dac = self.dac if dac is None else dac
        base = (self.f_lin + self.k_v * (self.vr - self.v_lin)
                + self.k_t * (self.temperature() - self.temp_lin))
        return base * (1.0 + dac)

    # one stretch of constant pump current onto a tap, from the present state

    def _stretch(self, current):
        """Coefficients of vc, vz, vf, vr over a stretch with a tap selected and constant current into vc."""
        final = self.taps[self.tap] + current * self.params.preset_r_ohm
        x0, z0 = self.vc - final, self.vz - final
        (a, b), (c, d) = self.preset_vectors
        det = a * d - b * c
        w0 = (d * x0 - c * z0) / det
        w1 = (-b * x0 + a * z0) / det
        (r0, r1) = self.preset_rates
        vc_form = (final, 0.0, [(a * w0, -1.0 / r0), (c * w1, -1.0 / r1)])
        vz_form = (final, 0.0, [(b * w0, -1.0 / r0), (d * w1, -1.0 / r1)])
        vf_form = lag(*vc_form, self.vf, self.tau_follower)
        vr_form = lag(*vf_form, self.vr, self.tau_ring)
        return vc_form, vz_form, vf_form, vr_form

    def _phase_terms(self, vr_form, t):
        """Ring cycles advanced in t, and the frequency at t."""
        exp = math.exp
        temp = self.temp + self.temp_rate * (self.t - self.temp_time)
        base = self.f_lin - self.k_v * self.v_lin + self.k_t * (temp - self.temp_lin)
        a0, a1, terms = vr_form
        grown = now = 0
        for b, s in terms:
            decay = exp(-t / s)
            grown += b * s * (1.0 - decay)
            now += b * decay
        cycles = base * t + self.k_v * (a0 * t + 0.5 * a1 * t * t + grown) + 0.5 * self.k_t * self.temp_rate * t * t
        rate = base + self.k_v * (a0 + a1 * t + now) + self.k_t * self.temp_rate * t
        if self.dac != 0.0:
            decay = math.exp(-t / self.tau_dac)
            cycles += self.f_lin * self.dac * self.tau_dac * (1.0 - decay)
            rate += self.f_lin * self.dac * decay
        return cycles, rate

    def _crossing(self, vr_form, need, span):
        """Time within span at which the ring has advanced by need cycles."""
        low, high = 0.0, span
        _, rate = self._phase_terms(vr_form, 0.0)
        t = min(max(need / rate, 0.0), span)
        for _ in range(30):
            cycles, rate = self._phase_terms(vr_form, t)
            miss = cycles - need
            if miss > 0:
                high = t
            else:
                low = t
            if abs(miss) < 1e-9:
                break
            t = t - miss / rate
            if not low < t < high:
                t = 0.5 * (low + high)
        return t

    # the PFD

    def _pfd_edge(self, is_ref, time):
        if self.hold:
            return
        if is_ref:
            if not self.up:
                self.up, self.up_time = True, time
        elif not self.dn:
            self.dn, self.dn_time = True, time
        if self.up and self.dn:
            self.error_times.append(self.up_time)
            self.errors.append(self.dn_time - self.up_time)
            self.up = self.dn = False
            # offset charge at reset, as if fb were pump_offset_s later
            self.vc += self.icp * self.params.pump_offset_s / self.params.c2

    def _compare(self, win):
        hysteresis = self.params.hysteresis_v
        for k, threshold in enumerate(self.thresholds):
            bit = 1 << k
            if win & bit:
                if self.vc < threshold - hysteresis:
                    win &= ~bit
            elif self.vc > threshold:
                win |= bit
        return win

    # fast path with no tap selected: vc = a + s t + b exp(-t/tau), and its two lags

    def _advance_free(self, t_end):
        """Run to t_end with no tap selected, one stretch of constant pump current at a time.

        Each stretch ends at the next reference or fb edge at the PFD, or
        early where a terminal count's edge reaches the PFD, so that the PFD
        sees its edges in order. The state is held in locals over the cycle.
        """
        p = self.params
        exp = math.exp
        (tau, tau_f, tau_r, gain_f, gain_fr, gain_r, c1, c2, ctot, share, period, ref_delay, delay,
         leak) = self._free_constants
        icp = self.icp
        offset_step = icp * p.pump_offset_s / c2
        k_v, f_lin, v_lin, k_t = self.k_v, self.f_lin, self.v_lin, self.k_t
        temp0, temp_time, temp_rate, temp_lin = self.temp, self.temp_time, self.temp_rate, self.temp_lin
        half_drift = 0.5 * (k_t * temp_rate)
        drift = k_t * temp_rate
        tau_dac = self.tau_dac
        ratio, ratios = self.ratio, self.ratios
        hold = self.hold
        pending, fb_edges = self.fb_pending, self.fb_edges
        error_times, errors = self.error_times, self.errors

        t, vc, vz, vf, vr = self.t, self.vc, self.vz, self.vf, self.vr
        dac, phase, divide = self.dac, self.phase, self.divide
        up, dn, up_time, dn_time = self.up, self.dn, self.up_time, self.dn_time
        next_ref = self.next_ref

        while True:
            ref_time = next_ref * period + ref_delay
            fb_time = pending[0] if pending else t_end
            event = ref_time if ref_time <= fb_time else fb_time
            if t_end < event:
                event = t_end
            current = -leak
            if up and not dn:
                current += icp
            elif dn and not up:
                current -= icp
            span = event - t

            # filter, follower and ring filter over the stretch
            d0 = vc - vz
            d_end = current * tau / c2
            slope = current / ctot
            half_slope = 0.5 * slope
            a = (c1 * vz + c2 * vc) / ctot + share * d_end
            b = share * (d0 - d_end)
            bf = b * gain_f
            f0 = a - slope * tau_f
            cf = vf - f0 - bf
            r0 = f0 - slope * tau_r
            bv, cv = b * gain_fr, cf * gain_r
            cr = vr - r0 - bv - cv
            bt, ct, rt = bv * tau, cv * tau_f, cr * tau_r

            # ring cycles advanced over the stretch
            temp = temp0 + temp_rate * (t - temp_time)
            base = f_lin - k_v * v_lin + k_t * (temp - temp_lin)
            if dac != 0.0:
                dac_area = f_lin * dac * tau_dac
            x0, x1, x2 = exp(-span / tau), exp(-span / tau_f), exp(-span / tau_r)
            total = base * span + half_drift * span * span + k_v * (
                r0 * span + half_slope * span * span + bt * (1.0 - x0) + ct * (1.0 - x1) + rt * (1.0 - x2))
            if dac != 0.0:
                total += dac_area * (1.0 - exp(-span / tau_dac))
            e0, e1, e2 = x0, x1, x2
            end = span

            # a terminal count: cycles advanced = need, by Newton within [0, span]
            crossing = None
            need = divide - phase
            if total >= need:
                low, high = 0.0, span
                u = span * need / total
                for _ in range(40):
                    x0, x1, x2 = exp(-u / tau), exp(-u / tau_f), exp(-u / tau_r)
                    done = base * u + half_drift * u * u + k_v * (
                        r0 * u + half_slope * u * u + bt * (1.0 - x0) + ct * (1.0 - x1) + rt * (1.0 - x2))
                    rate = base + drift * u + k_v * (r0 + slope * u + bv * x0 + cv * x1 + cr * x2)
                    if dac != 0.0:
                        done += dac_area * (1.0 - exp(-u / tau_dac))
                        rate += f_lin * dac * exp(-u / tau_dac)
                    miss = done - need
                    if abs(miss) < 1e-9:
                        break
                    if miss > 0:
                        high = u
                    else:
                        low = u
                    u -= miss / rate
                    if not low < u < high:
                        u = 0.5 * (low + high)
                crossing = t + u
                # stop where that edge reaches the PFD, so that edges keep their order
                if u + delay < span:
                    end = u + delay
                    e0, e1, e2 = exp(-end / tau), exp(-end / tau_f), exp(-end / tau_r)
                    total = base * end + half_drift * end * end + k_v * (
                        r0 * end + half_slope * end * end + bt * (1.0 - e0) + ct * (1.0 - e1) + rt * (1.0 - e2))
                    if dac != 0.0:
                        total += dac_area * (1.0 - exp(-end / tau_dac))
                # a new ratio takes effect at the terminal count
                phase -= divide
                if ratio < len(ratios):
                    divide = ratios[ratio]
            phase += total

            # state at the end of the stretch
            d = d_end + (d0 - d_end) * e0
            vc = a - share * d_end + slope * end + share * d
            vz = vc - d
            vf = f0 + slope * end + bf * e0 + cf * e1
            vr = r0 + slope * end + bv * e0 + cv * e1 + cr * e2
            if dac != 0.0:
                dac = dac * exp(-end / tau_dac)
                if abs(dac) < 1e-12:
                    dac = 0.0
            moved = crossing + delay if crossing is not None and end < span else t + end
            if moved != t + span:
                # stopped at the new edge's arrival at the PFD
                event = fb_time = moved
            if crossing is not None:
                edge = crossing + delay
                pending.append(edge)
                fb_edges.append(edge)
            t = event
            if event >= t_end:
                break

            # the PFD
            if event == fb_time and pending:
                pending.pop(0)
                if not hold and not dn:
                    dn, dn_time = True, event
            else:
                next_ref += 1
                if not hold and not up:
                    up, up_time = True, event
            if not hold and up and dn:
                error_times.append(up_time)
                errors.append(dn_time - up_time)
                up = dn = False
                # offset charge at reset, as if fb were pump_offset_s later
                vc += offset_step

        self.t, self.vc, self.vz, self.vf, self.vr = t, vc, vz, vf, vr
        self.dac, self.phase, self.divide = dac, phase, divide
        self.up, self.dn, self.up_time, self.dn_time = up, dn, up_time, dn_time
        self.next_ref = next_ref

    # general path, used while a tap is selected

    def _tap_move(self, forms, t):
        vc_form, vz_form, vf_form, vr_form = forms
        self.phase += self._phase_terms(vr_form, t)[0]
        self.vc = value(*vc_form, t)
        self.vz = value(*vz_form, t)
        self.vf = value(*vf_form, t)
        self.vr = value(*vr_form, t)
        self.dac *= math.exp(-t / self.tau_dac)
        self.t += t

    # one reference cycle

    def advance(self, t_end):
        """Run to t_end, returning the comparator outputs there (bit k: vc above threshold k)."""
        p = self.params
        if t_end <= self.t:
            return self.win
        self._linearise()
        if self.tap == TAP_NONE:
            self._advance_free(t_end)
            self.win = self._compare(self.win)
            return self.win
        while True:
            ref_time = self.next_ref * self.period + p.ref_buffer_delay_s
            fb_time = self.fb_pending[0] if self.fb_pending else t_end
            event = min(ref_time, fb_time, t_end)
            current = -p.pump_leak_a
            if self.up and not self.dn:
                current += self.icp
            elif self.dn and not self.up:
                current -= self.icp
            span = event - self.t
            crossing = None
            forms = self._stretch(current)
            need = self.divide - self.phase
            if self._phase_terms(forms[3], span)[0] >= need:
                # terminal count: split the stretch there and go round again
                self._tap_move(forms, self._crossing(forms[3], need, span))
                self.phase = 0.0
                if self.ratio < len(self.ratios):
                    self.divide = self.ratios[self.ratio]
                crossing = self.t
                event = None
            else:
                self._tap_move(forms, span)
            if crossing is not None:
                edge = crossing + p.feedback_delay_s
                self.fb_pending.append(edge)
                self.fb_edges.append(edge)
            if event is None:
                continue
            self.t = event
            if event >= t_end:
                break
            if event == fb_time and self.fb_pending:
                self.fb_pending.pop(0)
                self._pfd_edge(False, event)
            else:
                self.next_ref += 1
                self._pfd_edge(True, event)
        self.win = self._compare(self.win)
        return self.win

    # bookkeeping for the harness

    def snapshot(self):
        return (self.t, self.vc, self.vz, self.vf, self.vr, self.dac, self.phase, self.divide,
                self.up, self.dn, self.up_time, self.dn_time, self.next_ref, tuple(self.fb_pending),
                self.win, self.temp, self.temp_time, self.temp_rate, self.band, self.fine, self.ratio,
                self.trim, self.icp, self.tap, self.hold, self.fast, self.tau_dac, self._linear_key,
                self.v_lin, self.temp_lin, self.f_lin, self.k_v, self.k_t, len(self.fb_edges), len(self.errors),
                self.codes_given)

    def restore(self, snap):
        (self.t, self.vc, self.vz, self.vf, self.vr, self.dac, self.phase, self.divide,
         self.up, self.dn, self.up_time, self.dn_time, self.next_ref, pending,
         self.win, self.temp, self.temp_time, self.temp_rate, self.band, self.fine, self.ratio,
         self.trim, self.icp, self.tap, self.hold, self.fast, self.tau_dac, self._linear_key,
         self.v_lin, self.temp_lin, self.f_lin, self.k_v, self.k_t, edges, errors, self.codes_given) = snap
        self.fb_pending = list(pending)
        del self.fb_edges[edges:]
        del self.error_times[errors:]
        del self.errors[errors:]
