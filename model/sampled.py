"""Sampled charge-pump loop"""

import copy
import math

import numpy as np
from scipy.optimize import brentq


class ModelError(Exception):
    pass


class SampledLoop:
    """Edge-by-edge loop: tri-state PFD, pump, exact filter steps, oscillator phase.

    Filter with constant pump current i, C = C1 + C2 (C2 with the varactors),
    q the charge on both capacitors and d = v(C2) - v(C1):
        dq/dt = i
        dd/dt = i / C2 - d / tau_p,   tau_p = R1 C1 C2 / C
        vctrl = vmid + (q + C1 d) / C
    The pump holds its current only inside its window, `headroom` from each
    rail. Where it would drive vctrl beyond, vctrl is held at the window's
    edge and C1 charges through R1 alone (dd/dt = -d / (R1 C1)).
    Oscillator, with the tank phase Phi counted in reference cycles and x = vctrl - vmid:
        dPhi/dt = (N fref + offset + Kvco x + Kvco2 x^2) / N
    Between events x = a + b t + c exp(-t / tau_p), so both integrals are exact.
    The tank passes divider edge m at Phi = m, and fb follows it by the divider
    delay. Phase errors are fb edge m less reference edge m (fb late is positive).
    """

    def __init__(self, loop, first_error, offset_hz=0.0):
        self.loop = loop
        self.offset = offset_hz
        self.period = 1.0 / loop.f_ref
        self.capacitance = loop.c1 + loop.c2_total
        self.tau_pole = loop.r1 * loop.c1 * loop.c2_total / self.capacitance
        self.i_up = loop.icp * (1 + loop.mismatch / 2)
        self.i_down = loop.icp * (1 - loop.mismatch / 2)
        self.vmid = loop.vdd / 2
        self.limit = self.vmid - loop.headroom
        slowest = (loop.divide_ratio * loop.f_ref + offset_hz
                   + min(-loop.kvco * self.limit + loop.kvco2 * self.limit ** 2,
                         loop.kvco * self.limit + loop.kvco2 * self.limit ** 2, 0.0))
        if self.limit <= 0 or slowest <= 0:
            raise ModelError("the pump window or the oscillator's tuning leaves no room to lock")

        # Filter at rest at vmid, no edge before the start
        self.time = min(0.0, first_error)
        self.charge = 0.0
        self.difference = 0.0
        self.clamp = 0
        self.up = False
        self.down = False
        self.reset_at = None
        self.next_reference = 0
        self.references = []
        self.feedbacks = []
        self.pending = []
        self.next_tank = 0

        # Place the tank so that the first fb edge lands exactly at first_error
        crossing = first_error - loop.divider_delay
        if crossing > self.time:
            # The first reference edge drives UP alone until the crossing.
            probe = copy.copy(self)
            probe.up = True
            probe.excess = 0.0
            probe._drift(crossing)
            tank = -(loop.f_ref * (crossing - self.time) + probe.excess)
        else:
            f_feedback = loop.f_ref + offset_hz / loop.divide_ratio
            tank = f_feedback * (self.time - crossing)
            while tank >= self.next_tank:
                self.pending.append(crossing + self.next_tank / f_feedback + loop.divider_delay)
                self.next_tank += 1
        self.excess = tank - loop.f_ref * self.time

    def _advance(self, span, current):
        """Charge, difference and excess-phase increment after `span` at constant current."""
        loop = self.loop
        if self.clamp:
            level = self.clamp * self.limit
            difference = self.difference * math.exp(-span / (loop.r1 * loop.c1))
            charge = self.capacitance * level - loop.c1 * difference
            advance = (self.offset + loop.kvco * level + loop.kvco2 * level ** 2) * span / loop.divide_ratio
            return charge, difference, advance

        final = current * self.tau_pole / loop.c2_total
        decay = -math.expm1(-span / self.tau_pole)
        difference = final + (self.difference - final) * (1 - decay)
        area = (self.charge * span + current * span * span / 2
                + loop.c1 * (final * span + (self.difference - final) * self.tau_pole * decay))
        advance = self.offset * span + loop.kvco * area / self.capacitance
        if loop.kvco2:
            advance += loop.kvco2 * self._square_area(span, current, final, decay)
        return self.charge + current * span, difference, advance / loop.divide_ratio

    def _square_area(self, span, current, final, decay):
        """Integral of x^2 over `span`, with x = a + b t + c exp(-t / tau_p)"""
        tau = self.tau_pole
        a = (self.charge + self.loop.c1 * final) / self.capacitance
        b = current / self.capacitance
        c = self.loop.c1 * (self.difference - final) / self.capacitance
        u = span / tau
        ramp_decay = decay - u * math.exp(-u)
        return (a * a * span + a * b * span ** 2 + b * b * span ** 3 / 3
                + 2 * a * c * tau * decay + 2 * b * c * tau * tau * ramp_decay
                - c * c * tau / 2 * math.expm1(-2 * u))

    def _level(self, span, current):
        charge, difference, _ = self._advance(span, current)
        return (charge + self.loop.c1 * difference) / self.capacitance

    def _clamp_time(self, span, current):
        """Time at which vctrl reaches the window's edge within `span`, or None."""
        if self.clamp or current == 0:
            return None

        # vctrl has at most one turning point between events
        points = [span]
        final = current * self.tau_pole / self.loop.c2_total
        if self.difference != final:
            ratio = current * self.tau_pole / (self.loop.c1 * (self.difference - final))
            if 0 < ratio < 1 and -self.tau_pole * math.log(ratio) < span:
                points.insert(0, -self.tau_pole * math.log(ratio))
        lower = 0.0
        for point in points:
            level = self._level(point, current)
            if abs(level) >= self.limit:
                edge = math.copysign(self.limit, level)
                return brentq(lambda tau: self._level(tau, current) - edge, lower, point,
                              xtol=1e-18, rtol=4 * np.finfo(float).eps, maxiter=200)
            lower = point
        return None

    def _hold(self):
        """Clamp vctrl while the pump pushes it past the window's edge; release it otherwise."""
        level = (self.charge + self.loop.c1 * self.difference) / self.capacitance
        push = self.current() - self.difference / self.loop.r1
        if abs(level) >= self.limit - 1e-9 and push * level > 0:
            self.clamp = 1 if level > 0 else -1
        else:
            self.clamp = 0

    def _drift(self, until):
        """Move to `until` with the PFD's state held, stopping at the window's edge."""
        for _ in range(4):
            current = self.current()
            clamp_time = self._clamp_time(until - self.time, current)
            self._move(until - self.time if clamp_time is None else clamp_time, current)
            if clamp_time is None:
                return
            self._hold()
        raise ModelError("vctrl kept reaching the pump window's edge")

    def _tank(self, span, current):
        return self.loop.f_ref * (self.time + span) + self.excess + self._advance(span, current)[2]

    def _move(self, span, current):
        self.charge, self.difference, advance = self._advance(span, current)
        self.excess += advance
        self.time += span

    def current(self):
        return self.i_up * self.up - self.i_down * self.down

    def _edge(self, reference):
        # An edge that arrives while the reset is pending is lost, as in the flip-flops.
        if self.reset_at is not None:
            return
        if reference:
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self.reset_at = self.time + self.loop.reset_delay

    def run(self, edges):
        """Run until `edges` reference and fb edges exist; return fb - ref of each pair."""
        for _ in range(40 * edges + 100):
            if len(self.references) >= edges and len(self.feedbacks) >= edges:
                break

            # Find the next PFD event
            reference_time = self.next_reference * self.period
            event = reference_time
            if self.pending:
                event = min(event, self.pending[0])
            if self.reset_at is not None:
                event = min(event, self.reset_at)
            span = max(event - self.time, 0.0)
            current = self.current()

            # Stop where vctrl reaches the pump window's edge
            clamp_time = self._clamp_time(span, current)
            if clamp_time is not None:
                span = clamp_time

            # Stop at a tank crossing on the way
            if span > 0 and self._tank(span, current) >= self.next_tank:
                target = self.next_tank
                crossing = brentq(lambda tau: self._tank(tau, current) - target, 0.0, span,
                                  xtol=1e-18, rtol=4 * np.finfo(float).eps, maxiter=200)
                self._move(crossing, current)
                self.pending.append(self.time + self.loop.divider_delay)
                self.next_tank += 1
                continue
            self._move(span, current)
            if clamp_time is not None:
                self._hold()
                continue
            self.time = max(self.time, event)

            # Apply every event at this time, the reset first
            if self.reset_at is not None and self.reset_at <= self.time:
                self.up = self.down = False
                self.reset_at = None
            if self.pending and self.pending[0] <= self.time:
                self.feedbacks.append(self.pending.pop(0))
                self._edge(reference=False)
            if reference_time <= self.time:
                self.references.append(reference_time)
                self.next_reference += 1
                self._edge(reference=True)
            self._hold()
        else:
            raise ModelError(f"the sampled loop did not reach {edges} edges "
                             f"({len(self.references)} reference, {len(self.feedbacks)} fb)")

        return np.array(self.feedbacks[:edges]) - np.array(self.references[:edges])
