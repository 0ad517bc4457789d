"""Time-step simulation of the loop by charge packets.

The PFD compares edge times. Each pump pulse delivers its current into the filter, whose state
(vctrl on C2, the R1-C1 node) follows its exact RC response between events. The ring's phase is
the integral of f(vctrl) from the band table. The regulator enters as its group delay at 10 MHz,
which shifts everything that acts on vctrl, and the divider and PFD as their own delays.
"""

import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from . import search
from .coverage import calibrate
from .parameters import TEMPERATURES_C, ModelError

NODE_S = 25e-12
SETTLE_STEP_S = 50e-12
RAIL_MARGIN_V = 0.05
RING_GRID_V = 0.5e-3
PRESET_CYCLES = 4
PUMP_LEAD_CYCLES = 2
PRESET_REFERENCE_V = 0.1
PRESET_REFERENCE_S = 16e-9
RELOCK_FROM, RELOCK_TO = 6, 10
RELOCK_ERROR_S = 20e-12
RELOCK_QUIET_S = 300e-9
RELOCK_SPAN_S = 1.5e-6


class Ring:
    """Frequency of one band against vctrl, on a fine grid, optionally scaled."""

    def __init__(self, table, band, vdd, scale=1.0):
        self.grid = np.arange(0.0, vdd + RING_GRID_V, RING_GRID_V)
        self.frequency = np.exp(table.log_f(band, self.grid)) * scale

    def __call__(self, vctrl):
        return np.interp(vctrl, self.grid, self.frequency)


@dataclass
class Pump:
    up_a: float
    down_a: float


@dataclass
class PacketLoop:
    f_ref_hz: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    pfd_delay_s: float
    divider_delay_s: float
    regulator_delay_s: float
    overlap_s: float
    settle_up_s: float
    settle_down_s: float
    vmid_v: float
    preset_residual_v: float
    vdd: float
    ring: Ring
    pump: Pump
    ratio: int
    vctrl: float
    node: float
    phase: float
    time: float = 0.0
    enabled_at: float = -math.inf
    enabled: bool = True
    state: int = 0
    up_on: bool = False
    down_on: bool = False
    preset_from: tuple | None = None
    pending_ratio: int | None = None
    target: float = 0.0
    reference_edges: list = field(default_factory=list)
    divider_edges: list = field(default_factory=list)
    events: list = field(default_factory=list)
    sequence: int = 0

    def __post_init__(self):
        self.target = float(self.ratio)

    # events

    def push(self, time, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, value))

    @property
    def pump_delay_s(self):
        return self.pfd_delay_s + self.regulator_delay_s

    def reference_edge(self, time):
        self.reference_edges.append(time)
        self.push(time + 1 / self.f_ref_hz, "reference")
        self.pfd_edge(+1, time)

    def pfd_edge(self, side, time):
        start = time + self.pump_delay_s
        if self.state == 0:
            self.state = side
            self.push(start, "on", side)
        elif self.state == -side:
            self.state = 0
            self.push(start, "on", side)
            self.push(start + self.overlap_s, "off")

    def handle(self, kind, value):
        if kind == "reference":
            self.reference_edge(self.time)
        elif kind == "divider":
            self.divider_edges.append(self.time)
            self.pfd_edge(-1, self.time)
        elif kind == "on":
            if value > 0:
                self.up_on = True
            else:
                self.down_on = True
        elif kind == "off":
            self.up_on = self.down_on = False
        elif kind == "ratio":
            self.pending_ratio = value
        elif kind == "ring":
            self.ring = value
        elif kind == "pump":
            self.pump = value
        elif kind == "enable":
            self.enabled = value
            if value:
                self.enabled_at = self.time
        elif kind == "preset":
            self.preset_from = (self.time, self.vctrl, self.node) if value else None
        else:
            raise ModelError(f"unknown event {kind}")

    # filter and ring between events

    def settling(self, settle_s, time):
        if settle_s <= 0:
            return 1.0
        return 1.0 - math.exp(-(time - self.enabled_at) * math.log(20.0) / settle_s)

    def current(self, time):
        if not self.enabled or self.preset_from is not None:
            return 0.0
        # the pump can't drive vctrl past either rail
        current = 0.0
        if self.up_on and self.vctrl < self.vdd:
            current += self.pump.up_a * self.settling(self.settle_up_s, time)
        if self.down_on and self.vctrl > 0.0:
            current -= self.pump.down_a * self.settling(self.settle_down_s, time)
        return current

    def settling_active(self, time):
        if not self.enabled or not (self.up_on or self.down_on):
            return False
        longest = max(self.settle_up_s, self.settle_down_s)
        return time - self.enabled_at < 3 * longest

    def voltages(self, times, current):
        """vctrl and the R1-C1 node at times after self.time, for a constant current."""
        elapsed = times - self.time
        if self.preset_from is not None:
            start, vctrl, node = self.preset_from
            residual = max(self.preset_residual_v, 1e-9)
            decay = np.exp(-(times - start) * math.log(PRESET_REFERENCE_V / residual) / PRESET_REFERENCE_S)
            return self.vmid_v + (vctrl - self.vmid_v) * decay, self.vmid_v + (node - self.vmid_v) * decay
        total = self.c1_f + self.c2_f
        charge = self.c1_f * self.node + self.c2_f * self.vctrl + current * elapsed
        final = current * self.r1_ohm * self.c1_f / total
        if self.c2_f > 0:
            tau = self.r1_ohm * self.c1_f * self.c2_f / total
            difference = final + (self.vctrl - self.node - final) * np.exp(-elapsed / tau)
        else:
            difference = np.where(elapsed > 0, final, self.vctrl - self.node)
        vctrl = (charge + self.c1_f * difference) / total
        return vctrl, vctrl - difference

    def advance(self, until):
        """Run to until, or to the ring's next divider crossing if sooner. Returns True on a crossing."""
        if until <= self.time:
            return False
        if self.settling_active(self.time):
            until = min(until, self.time + SETTLE_STEP_S)
        near_rail = min(self.vctrl, self.vdd - self.vctrl) < RAIL_MARGIN_V
        if near_rail and (self.up_on or self.down_on):
            until = min(until, self.time + NODE_S)
        current = self.current(0.5 * (self.time + until))
        count = max(1, math.ceil((until - self.time) / NODE_S))
        times = self.time + (until - self.time) * np.arange(count + 1) / count
        vctrl, node = self.voltages(times, current)
        frequency = self.ring(vctrl)
        phase = self.phase + np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(times))))
        if phase[-1] < self.target:
            self.time, self.vctrl, self.node, self.phase = until, float(vctrl[-1]), float(node[-1]), float(phase[-1])
            return False
        index = int(np.searchsorted(phase, self.target))
        fraction = (self.target - phase[index - 1]) / (phase[index] - phase[index - 1])
        crossing = float(times[index - 1] + fraction * (times[index] - times[index - 1]))
        vctrl, node = self.voltages(np.array([crossing]), current)
        self.time, self.vctrl, self.node, self.phase = crossing, float(vctrl[0]), float(node[0]), self.target
        return True

    def run(self, stop, done=None):
        """Simulate to stop, or until done(self) turns true after a divider edge."""
        while self.time < stop:
            upcoming = self.events[0][0] if self.events else stop
            if self.advance(min(upcoming, stop)):
                if self.pending_ratio is not None:
                    self.ratio, self.pending_ratio = self.pending_ratio, None
                self.target += self.ratio
                self.push(self.time + self.divider_delay_s, "divider")
                continue
            while self.events and self.events[0][0] <= self.time:
                _, _, kind, value = heapq.heappop(self.events)
                self.handle(kind, value)
                if kind == "divider" and done is not None and done(self):
                    return

    def errors(self):
        """Divider edge less the nearest reference edge, as the loop bench measures it."""
        # the reference is ideal, so its next edge is known before it is reached
        reference = np.sort(np.asarray(self.reference_edges))
        reference = np.append(reference, reference[-1] + 1 / self.f_ref_hz)
        divider = np.asarray(self.divider_edges)
        index = np.clip(np.searchsorted(reference, divider), 1, len(reference) - 1)
        earlier, later = reference[index - 1], reference[index]
        return divider - np.where(divider - earlier <= later - divider, earlier, later)


def packet_loop(corner, ring, code, vctrl, ratio, phase, passives=None):
    r1_ohm, c1_f, c2_f, scale_current = passives or (corner.r1_ohm, corner.c1_f, corner.c2_f, 1.0)
    return PacketLoop(
        f_ref_hz=corner.f_ref_hz, r1_ohm=r1_ohm, c1_f=c1_f, c2_f=c2_f,
        pfd_delay_s=corner.pfd_delay_s, divider_delay_s=corner.divider_delay_s,
        regulator_delay_s=corner.regulator.delay_s(), overlap_s=corner.pfd_overlap_s,
        settle_up_s=corner.settle_up_s, settle_down_s=corner.settle_down_s,
        vmid_v=corner.vmid_v, preset_residual_v=corner.preset_residual_v, vdd=corner.vdd, ring=ring,
        pump=Pump(corner.up_a[code] * scale_current, corner.down_a[code] * scale_current),
        ratio=ratio, vctrl=vctrl, node=vctrl, phase=phase)


def phase_step(corner, level, band, vlock_v, icp_code, step_s, cycles, temp_c):
    """PFD phase errors (divider edge less reference edge, s) at the first cycles edges after a step.

    The loop starts in lock at vlock_v: the band's curve is scaled so that it gives exactly the
    level's frequency there, as the loop bench moves its start for the same reason. The reference
    then leads by step_s at edge 0, so the first error is +step_s.
    """
    period = 1 / corner.f_ref_hz
    if not abs(step_s) < period / 2:
        raise ModelError(f"a phase step of {step_s} s is not within half a reference period")
    table = corner.table(temp_c)
    ratio = search.level_n(level)
    target = ratio * corner.f_ref_hz
    ring = Ring(table, band, corner.vdd, scale=target / float(table.frequency(band, vlock_v)))
    phase = ratio - target * (period - corner.divider_delay_s)
    loop = packet_loop(corner, ring, icp_code, vlock_v, ratio, phase)
    loop.push(period - step_s, "reference")
    loop.run(math.inf, done=lambda loop: len(loop.divider_edges) >= cycles)
    return loop.errors()[:cycles]


def relock_s(corner, stored, run_temp_c, passives=None):
    """Time from the boundary that applies N = 20 until every later error stays under 20 ps."""
    loop, boundary = relock_run(corner, stored, run_temp_c, passives)
    times = np.asarray(loop.divider_edges)
    errors = loop.errors()
    large = np.nonzero((times > boundary) & (np.abs(errors) >= RELOCK_ERROR_S))[0]
    if not len(large):
        return 0.0
    last = large[-1]
    if times[-1] - times[last] < RELOCK_QUIET_S:
        return math.inf
    return float(times[last + 1] - boundary)


def relock_run(corner, stored, run_temp_c, passives=None):
    """The loop run through a change from level 6 to 10, and the time of its boundary.

    stored maps a level to its (band, code) chosen at calibration. The loop starts locked at
    level 6 on the table at run_temp_c. The switch-over presets vctrl and C1 from the reference
    edge after the boundary for PRESET_CYCLES, with the band and code switched at its start and the
    pump enabled PUMP_LEAD_CYCLES before it ends.
    """
    period = 1 / corner.f_ref_hz
    table = corner.tables[run_temp_c]
    band_from, code_from = stored[RELOCK_FROM]
    band_to, code_to = stored[RELOCK_TO]
    ratio = search.level_n(RELOCK_FROM)
    vlock = table.lock(band_from, ratio * corner.f_ref_hz)
    if not math.isfinite(vlock):
        raise ModelError(f"band {band_from} can't lock level {RELOCK_FROM} at {run_temp_c} C")
    frequency = ratio * corner.f_ref_hz
    ring = Ring(table, band_from, corner.vdd, scale=frequency / float(table.frequency(band_from, vlock)))
    loop = packet_loop(corner, ring, code_from, vlock, ratio, ratio - frequency * (period - corner.divider_delay_s),
                       passives)
    scale_current = 1.0 if passives is None else passives[3]
    delay = loop.regulator_delay_s

    boundary = 3 * period
    loop.push(period, "reference")
    loop.push(boundary - period / 2, "ratio", search.level_n(RELOCK_TO))
    start = boundary + period
    loop.push(start, "ring", Ring(table, band_to, corner.vdd))
    loop.push(start, "pump", Pump(corner.up_a[code_to] * scale_current, corner.down_a[code_to] * scale_current))
    loop.push(start + delay, "enable", False)
    loop.push(start + delay, "preset", True)
    loop.push(start + (PRESET_CYCLES - PUMP_LEAD_CYCLES) * period + delay, "enable", True)
    loop.push(start + PRESET_CYCLES * period + delay, "preset", False)

    def settled(loop):
        edge = loop.divider_edges[-1]
        if edge < start + PRESET_CYCLES * period + RELOCK_QUIET_S:
            return False
        times = np.asarray(loop.divider_edges)
        recent = times > edge - RELOCK_QUIET_S
        return bool(np.all(np.abs(loop.errors()[recent]) < RELOCK_ERROR_S))

    loop.run(boundary + RELOCK_SPAN_S, done=settled)
    return loop, boundary


def relock_histories(corner, passives=None):
    """Relock time for each calibration history (calibration, run) temperature pair."""
    result = {}
    for calibration_temp_c in TEMPERATURES_C:
        levels = {item.level: item for item in calibrate(corner, calibration_temp_c)}
        stored = {}
        for level in (RELOCK_FROM, RELOCK_TO):
            item = levels[level]
            if not item.choices:
                raise ModelError(f"level {level} has no band at {calibration_temp_c} C, so relock can't run")
            stored[level] = item.choices[len(item.choices) // 2]
        for run_temp_c in TEMPERATURES_C:
            result[calibration_temp_c, run_temp_c] = relock_s(corner, stored, run_temp_c, passives)
    return result
