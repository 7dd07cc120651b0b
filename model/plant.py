"""Tias sampled loop model (the plant): one step a reference period (Tias architecture, section 8).

Each step follows the loop round once:

  phase error  ->  up and dn pulse widths      tri-state PFD: the reference edge sets up, a
                                               feedback edge sets dn, both reset t_overlap after
                                               the later one (the in-lock overlap, measured)
  pulse widths ->  charge into each node       up: I_up_vn into vn, I_up_vp out of vp;
                                               dn: I_dn_vp into vp, I_dn_vn out of vn (measured
                                               currents at the pair's vd, trim applied to up);
                                               the window adds I_off into (cm_lo) or out of
                                               (cm_hi) both nodes while up or dn is high
  charge       ->  control network's state     x = [vp, c1p, w, vn, c1n, ct, ct'], dx/dt = A x + B i:
                                               per node R in series with C1, C2 at the node (the
                                               measured loads in it); vp reaches the varactors'
                                               node w through R_ct with C_f there; the centre tap
                                               ct follows vn through ctlbuf's second-order
                                               response (f_ctl, Q), x[6] = dct/dt;
                                               solved exactly on each piece of constant current
                                               in the modes of A
  state        ->  vd, vcm                     effective vd = w - ct (what the varactors see),
                                               vcm = (w + ct)/2; the comparators see vp - vn
  vd, vcm      ->  frequency                   f = F_band(vd, T) + K_cm (vcm - vcm_ref): the
                                               band's measured tuning tables at -40, 27, 125 C
                                               and the common-mode gain
  frequency    ->  feedback phase              the oscillator's cycles are integrated over each
                                               piece (f linear in the state there); a feedback
                                               edge falls every N = 30 cycles

Flags at the end of each step: lim_hi / lim_lo from vp - vn against the measured thresholds
with hysteresis; cm_hi / cm_lo from (vp + vn)/2 against the window's levels (off in
fallback); ph_ok from the pair of this period's reference edge (the feedback edge nearest
it: in the first half of this period, or in the second half of the last one): the lock
sampler's measured ph_ok at that t_fb - t_ref (its table over the whole period, else inside
its measured window), and its okf, which the sampler keeps until the next feedback edge. With
no pair (the oscillator stopped or far off), the sampler's fb side reads the level of div15's
fbs copy (high from fb's rising edge for the measured fraction of the period) with the okf it
kept. phase_err_s is the error of the last feedback edge against its nearest reference edge.
stop_at(frac) stops the oscillator where the divider has run that fraction of its period since
a feedback edge; fb_level() is fb's level there (high for its measured fraction).

Modes: 0 differential; 1 fallback: vn held at vss through the filter's fallback switch
(conductance g_fallback), the centre tap at vss (ctlbuf off), the window off, vd = vp,
the fallback tuning table where one was measured, the fallback pump currents.
The PFD leaves reset just after the reference edge that starts the first step with pump_en
high (the logic's enable is registered on that edge), so that edge sets no up pulse.
preset: the filter sits at the search preset (vp = vps, vn = vns; in fallback vp at the
filter's fallback preset level vpf, measured, else vps - vns, and vn at vss). pump_en low: no charge, the PFD held in reset.
Node voltages are held within the rails (the pump has no current beyond them).
"""

import math
from collections import namedtuple

import numpy as np

from model.params import Tuning, check, interp, pump_at

Flags = namedtuple("Flags", "ph_ok lim_hi lim_lo cm_hi cm_lo fb_edges")

VP, C1P, W, VN, C1N, CT, CTD = range(7)
N_STATES = 7


def network_matrices(net, mode):
    """A (7x7) and B (7x2: currents into vp, vn) of the control network in a mode."""
    rp, c1p, c2p, rct, cf = net["r_p"], net["c1_p"], net["c2_p"], net["r_ct"], net["c_f"]
    rn, c1n, c2n = net["r_n"], net["c1_n"], net["c2_n"]
    wb = 2 * math.pi * net["f_ctl_hz"]
    q = net["q_ctl"]
    a = np.zeros((N_STATES, N_STATES))
    b = np.zeros((N_STATES, 2))
    # vp node: C2p dvp/dt = i_p - (vp - c1p)/Rp - (vp - w)/R_ct
    a[VP, VP] = -(1 / rp + 1 / rct) / c2p
    a[VP, C1P] = 1 / (rp * c2p)
    a[VP, W] = 1 / (rct * c2p)
    b[VP, 0] = 1 / c2p
    # C1p dc1p/dt = (vp - c1p)/Rp
    a[C1P, VP], a[C1P, C1P] = 1 / (rp * c1p), -1 / (rp * c1p)
    # C_f dw/dt = (vp - w)/R_ct
    a[W, VP], a[W, W] = 1 / (rct * cf), -1 / (rct * cf)
    # vn node: C2n dvn/dt = i_n - (vn - c1n)/Rn  [- g_fallback vn]
    a[VN, VN] = -1 / (rn * c2n)
    a[VN, C1N] = 1 / (rn * c2n)
    b[VN, 1] = 1 / c2n
    a[C1N, VN], a[C1N, C1N] = 1 / (rn * c1n), -1 / (rn * c1n)
    if mode == 0:
        # ctlbuf, second order: d2ct/dt2 = w_b^2 (vn - ct) - (w_b / Q) dct/dt
        a[CT, CTD] = 1.0
        a[CTD, VN], a[CTD, CT], a[CTD, CTD] = wb * wb, -wb * wb, -wb / q
    else:
        a[VN, VN] -= net["g_fallback"] / c2n
        a[CT, CTD] = 1.0                # buffer off: the centre tap held at vss
        a[CTD, CT], a[CTD, CTD] = -wb * wb, -wb / q
    return a, b


class _Modal:
    """The network in one mode, in the coordinates of A's modes: z = V^-1 x."""

    def __init__(self, net, mode):
        a, b = network_matrices(net, mode)
        lam, v = np.linalg.eig(a)
        if np.max(np.abs(lam.imag)) <= 1e-9 * np.max(np.abs(lam)):
            lam, v = lam.real, v.real                # else a complex pair (the buffer's peaking)
        # modes of zero rate (each floating side's total charge: two, one in fallback, where
        # vn is held) are kept exactly at zero rate
        n_zero = 2 if mode == 0 else 1
        self.zero = np.zeros(len(lam), bool)
        self.zero[np.argsort(np.abs(lam))[:n_zero]] = True
        lam = np.where(self.zero, 0.0, lam)
        self.lam, self.v = lam, v
        self.lam_safe = np.where(self.zero, 1.0, lam)
        self.nz = (~self.zero).astype(float)
        self.zf = self.zero.astype(float)
        self.vinv = np.linalg.inv(v)
        self.bm = self.vinv @ b
        sel = np.zeros((4, N_STATES))
        sel[0, W], sel[0, CT] = 1, -1            # effective vd = w - ct
        sel[1, W], sel[1, CT] = 0.5, 0.5         # effective vcm
        sel[2, VP], sel[2, VN] = 1, -1           # the comparators' vd = vp - vn
        sel[3, VP], sel[3, VN] = 0.5, 0.5        # the window's vcm
        self.out = sel @ v                       # outputs from modal coordinates

    def advance(self, z, u, h):
        """State after h seconds of constant currents u, and the state's integral over them:
        z(h) = e^{lam h} z + h phi1 g,  int z = h phi1 z + h^2 phi2 g,  g = V^-1 B u,
        phi1 = (e^x - 1)/x, phi2 = (e^x - 1 - x)/x^2 (1 and 1/2 for a mode of zero rate)."""
        g = self.bm @ u
        if h <= 1e-16:
            return z, h * z
        x = self.lam_safe * h
        em1 = np.expm1(x)
        p1 = em1 / x * self.nz + self.zf
        p2 = (em1 - x) / (x * x) * self.nz + 0.5 * self.zf
        e = em1 * self.nz + 1.0
        return e * z + h * p1 * g, h * p1 * z + h * h * p2 * g


class Plant:
    def __init__(self, params: dict, f_ref_hz=200e6, temp_c=27.0):
        self.p = check(params)
        self.f_ref_hz = f_ref_hz
        self.temp_c = temp_c
        self.stopped = False
        self.f_trim_hz = 0.0                      # frequency offset (the agreement's start state)
        self.n = int(self.p["n_div"])
        self.tuning = Tuning(self.p)
        self.vcm_ref = float(self.p["tuning"].get("vcm_v", 0.5))
        self.k_cm = float(self.p["cm_gain_hz_per_v"])
        pump = self.p["pump"]
        self.pump = pump
        self.pump_fb = pump.get("fallback")
        lv = self.p["levels"]
        self.vd_hi, self.vd_lo, self.hyst = lv["vd_hi_v"], lv["vd_lo_v"], lv["hyst_v"]
        self.vcm_hi, self.vcm_lo = lv["vcm_hi_v"], lv["vcm_lo_v"]
        self.vps, self.vns = lv["vps_v"], lv["vns_v"]
        self.vpf = lv.get("vpf_v", self.vps - self.vns)   # vp's preset level in fallback
        self.vdd = float(self.p["vdd"])
        self.t_overlap = float(self.p["pfd"]["t_overlap_s"])
        pfd = self.p["pfd"]
        self.window_lo = float(pfd.get("window_lo_s", -pfd["window_s"]))
        self.window_hi = float(pfd.get("window_hi_s", pfd["window_s"]))
        sam = pfd.get("sampler")
        if sam is not None:
            self.sam_off = np.asarray(sam["off_s"], float)
            self.sam_ok = np.asarray(sam["ph_ok"], bool)
            self.sam_okf = np.asarray(sam["okf"], bool)
            if not (len(self.sam_off) == len(self.sam_ok) == len(self.sam_okf) >= 2):
                raise ValueError("pfd.sampler: off_s, ph_ok and okf must have one equal length, 2 or more")
        else:
            self.sam_off = None
        self.fb_high_frac = pfd.get("fb_high_frac")
        self.fbs_high_frac = pfd.get("fbs_high_frac")
        self.okf = False                          # the sampler's okf, kept between feedback edges
        self._to_stop = None                      # oscillator cycles left before a stop_at() stop
        self.modal = {m: _Modal(self.p["network"], m) for m in (0, 1)}
        self.mode = 0
        self.band = 3
        self.z = np.zeros(N_STATES)
        self.set_preset(0)
        self.up = self.dn = False
        self.reset_at = None
        self.pfd_on = False                       # the PFD out of reset (pump_en seen high)
        self._late = None                         # error of a feedback edge that leads the next reference
        self.cycles_left = float(self.n)          # oscillator cycles to the next feedback edge
        self.lim_hi = self.lim_lo = False
        self.cm_hi = self.cm_lo = False
        self.phase_err_s = 0.0
        self.f_vco_hz = self._frequency(self._outputs())[0]

    # ------------------------------------------------------------ state
    def x(self):
        return (self.modal[self.mode].v @ self.z).real

    def set_x(self, x):
        self.z = self.modal[self.mode].vinv @ np.asarray(x, float)

    def set_preset(self, mode):
        """The filter at the search preset (Tias architecture, sections 3 and 4; review V4)."""
        if mode == 0:
            vp, vn = self.vps, self.vns
        else:
            vp, vn = self.vpf, 0.0
        self.set_x([vp, vp, vp, vn, vn, vn, 0.0])

    def set_lock_state(self, band, vd, vcm=None, mode=0):
        """The filter settled at vd (and vcm), every node at rest: the start of a closing."""
        self.mode, self.band = mode, band
        vcm = self.vcm_ref if vcm is None else vcm
        if mode == 0:
            vp, vn = vcm + vd / 2, vcm - vd / 2
        else:
            vp, vn = vd, 0.0
        self.set_x([vp, vp, vp, vn, vn, vn, 0.0])
        self.f_vco_hz = self._frequency(self._outputs())[0]

    def _outputs(self):
        return (self.modal[self.mode].out @ self.z).real

    @property
    def vd(self):
        return float(self._outputs()[2])

    @property
    def vcm(self):
        return float(self._outputs()[3])

    # ------------------------------------------------------------ frequency
    def _frequency(self, out):
        """f and its gradient against the modal state at outputs out (vd_eff, vcm_eff)."""
        row = self._row()
        f, kd = self.tuning.f_and_slope(row, out[0])
        f += self.k_cm * (out[1] - self.vcm_ref) + self.f_trim_hz
        return f, kd

    def _row(self):
        key = (self.band, round(self.temp_c, 4), self.mode)
        if getattr(self, "_row_key", None) != key:
            self._row_key = key
            self._row_cache = self.tuning.row(self.band, self.temp_c, self.mode == 1)
        return self._row_cache

    # ------------------------------------------------------------ pump
    def _currents(self, trim):
        """(up into vn, up out of vp, dn into vp, dn out of vn, window) at the pair's vd."""
        out = self._outputs()
        if getattr(self, "_pump_band", None) != self.band:
            self._pump_band = self.band
            self._pump_tab = pump_at(self.pump, self.band)      # the band's code's tables, where measured
        p = self._pump_tab
        scale = 1 + float(p["trim_step"]) * (trim - 8)
        if self.mode == 1 and self.pump_fb:
            vp = float(self.x()[VP])
            fb = p.get("fallback") or self.pump_fb
            i_up_vp = interp(fb["vp_v"], fb["i_up_vp_a"], vp)
            i_dn_vp = interp(fb["vp_v"], fb["i_dn_vp_a"], vp)
            i_up_vn = interp(fb["vp_v"], fb.get("i_up_vn_a", [0.0] * len(fb["vp_v"])), vp)
            i_dn_vn = interp(fb["vp_v"], fb.get("i_dn_vn_a", [0.0] * len(fb["vp_v"])), vp)
        else:
            vd = float(out[2])
            i_up_vn = interp(p["vd_v"], p["i_up_vn_a"], vd)
            i_up_vp = interp(p["vd_v"], p["i_up_vp_a"], vd)
            i_dn_vp = interp(p["vd_v"], p["i_dn_vp_a"], vd)
            i_dn_vn = interp(p["vd_v"], p["i_dn_vn_a"], vd)
        return i_up_vn * scale, i_up_vp * scale, i_dn_vp, i_dn_vn, float(p["i_off_a"])

    # ------------------------------------------------------------ one reference period
    def step(self, band: int, mode: int, preset: bool, pump_en: bool, trim: int):
        t_ref = 1.0 / self.f_ref_hz
        if mode != self.mode:
            x = self.x()
            self.mode = int(mode)
            self.set_x(x)
        self.band = int(band)
        if preset:
            self.set_preset(self.mode)
        m = self.modal[self.mode]
        cur = self._currents(trim)
        window_on = self.mode == 0
        inject = (1 if self.cm_lo else -1 if self.cm_hi else 0) if window_on else 0
        if not pump_en or preset:
            self.up = self.dn = False
            self.reset_at = None
            self.pfd_on = False
        elif not self.pfd_on:
            self.pfd_on = True                    # released just after this reference edge
        else:
            self.up = True                        # the reference edge sets up
            if self.dn and self.reset_at is None:
                self.reset_at = self.t_overlap
        fb_edges = []
        t = 0.0
        while t < t_ref:
            # currents into vp and vn on this piece
            i_p = i_n = 0.0
            active = pump_en and not preset
            if active and self.up:
                i_n += cur[0]
                i_p -= cur[1]
            if active and self.dn:
                i_p += cur[2]
                i_n -= cur[3]
            if active and (self.up or self.dn) and inject:
                i_p += inject * cur[4]
                i_n += inject * cur[4]
            u = np.array([i_p, i_n])
            t_end = t_ref if self.reset_at is None else min(t_ref, self.reset_at)
            h = t_end - t
            out0 = (m.out @ self.z).real
            f0, kd = self._frequency(out0)
            # f on the piece, linear in the state: f0 + kd (vd - vd0) + k_cm (vcm - vcm0)
            grad = kd * m.out[0] + self.k_cm * m.out[1]
            z_end, z_int = m.advance(self.z, u, h)
            cycles = 0.0 if self.stopped else max(0.0, f0 * h + float((grad @ (z_int - h * self.z)).real))
            # the next event: a feedback edge, or a stop_at() stop that comes first
            stopping = self._to_stop is not None and self._to_stop < self.cycles_left
            target = self._to_stop if stopping else self.cycles_left
            if cycles >= target:
                # an event inside the piece: Newton on the integrated cycles
                tc = min(h, max(0.0, target) / max(f0, 1.0))
                for _ in range(8):
                    z_c, zi_c = m.advance(self.z, u, tc)
                    miss = f0 * tc + float((grad @ (zi_c - tc * self.z)).real) - target
                    if abs(miss) < 1e-7:              # 1e-7 of a cycle: 0.02 fs
                        break
                    fc = f0 + float((grad @ (z_c - self.z)).real)
                    tc = min(h, max(0.0, tc - miss / max(fc, 1.0)))
                if t + tc > t_ref - 1e-15:
                    # within a femtosecond of the next reference edge: it falls in the next period
                    self.z = z_end
                    self.cycles_left -= cycles
                    self._count_to_stop(cycles)
                    t = t_end
                    continue
                self.z = z_c
                t += tc
                if stopping:
                    self.cycles_left -= target
                    self._to_stop = None
                    self.stopped = True
                    continue
                fb_edges.append(float(t))
                self._count_to_stop(self.cycles_left)
                self.cycles_left = float(self.n)
                if pump_en and not preset:
                    self.dn = True                # the feedback edge sets dn
                    if self.up and self.reset_at is None:
                        self.reset_at = t + self.t_overlap
                continue
            self.z = z_end
            self.cycles_left -= cycles
            self._count_to_stop(cycles)
            t = t_end
            if self.reset_at is not None and t >= self.reset_at - 1e-18:
                self.up = self.dn = False
                self.reset_at = None
        if self.reset_at is not None:
            self.reset_at -= t_ref                # an overlap running into the next period
        self._hold_rails()
        out = (m.out @ self.z).real
        self.f_vco_hz = float(self._frequency(out)[0])
        self._flags(out)
        # pairs: an edge in the first half of the period pairs with this period's reference
        # edge (error t_fb > 0), one in the second half with the next (t_fb - T_ref < 0)
        pair = self._late
        early = [e for e in fb_edges if e <= t_ref / 2]
        if pair is None and early:
            pair = early[0]
        if fb_edges:
            last = fb_edges[-1]
            self.phase_err_s = float(last if last <= t_ref / 2 else last - t_ref)
            self._late = self.phase_err_s if last > t_ref / 2 else None
        else:
            self._late = None
        if not pump_en:
            self.okf = False                      # the PFD held in reset clears the sampler
            ph_ok = False
        elif pair is not None:
            ph_ok, self.okf = self._sampler(pair)
        else:
            ph_ok = self.okf and self.fbs_level()
        return Flags(bool(ph_ok), bool(self.lim_hi), bool(self.lim_lo), bool(self.cm_hi), bool(self.cm_lo), fb_edges)

    # ------------------------------------------------------------ lock sampler and divider levels
    def _sampler(self, err):
        """(ph_ok, okf) at error err = t_fb - t_ref: the measured table's nearest point, else the
        window (okf then as ph_ok)."""
        if self.sam_off is None:
            ok = self.window_lo < err < self.window_hi
            return ok, ok
        i = int(np.argmin(np.abs(self.sam_off - err)))
        return bool(self.sam_ok[i]), bool(self.sam_okf[i])

    def _elapsed(self):
        """The fraction of the divider's period run since the last feedback edge."""
        return (self.n - self.cycles_left) / self.n

    def fb_level(self):
        """fb's level now (high from its rising edge for the measured fraction of the period)."""
        if self.fb_high_frac is None:
            raise ValueError("pfd.fb_high_frac was not measured: fb's level is unknown")
        return bool(self._elapsed() < float(self.fb_high_frac))

    def fbs_level(self):
        """The level of div15's fbs copy now; low where it was not measured (an edge-only sampler)."""
        if self.fbs_high_frac is None:
            return False
        return bool(self._elapsed() < float(self.fbs_high_frac))

    def stop_at(self, frac):
        """Stop the oscillator when the divider has run frac of its period since a feedback edge
        (in the coming steps; stopped is then set)."""
        if not 0.0 <= frac < 1.0:
            raise ValueError(f"stop_at: fraction {frac} outside [0, 1)")
        left = self.cycles_left - self.n * (1.0 - frac)
        self._to_stop = left if left > 0 else left + self.n

    def _count_to_stop(self, cycles):
        if self._to_stop is not None:
            self._to_stop -= cycles

    def _hold_rails(self):
        x = self.x()
        held = np.clip(x, 0.0, self.vdd)
        if np.any(held != x):
            self.set_x(held)

    def _flags(self, out):
        vd, vcm = float(out[2]), float(out[3])
        # tunelim: comparators on vp - vn with hysteresis
        if self.lim_hi:
            self.lim_hi = vd > self.vd_hi - self.hyst
        else:
            self.lim_hi = vd > self.vd_hi
        if self.lim_lo:
            self.lim_lo = vd < self.vd_lo + self.hyst
        else:
            self.lim_lo = vd < self.vd_lo
        # cmwin: the pair's common mode against the window's levels; off in fallback
        on = self.mode == 0
        self.cm_hi = on and vcm > self.vcm_hi
        self.cm_lo = on and vcm < self.vcm_lo
