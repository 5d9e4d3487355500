"""The sampling clock every transient bench shares: fs = 10 MS/s, a 50 ns track phase, 50 ns hold.

Period k tracks from k*T + 10 ns to the sampling instant t_s(k) = k*T + 60 ns (50 % points of the
clock edges) and holds until k*T + 110 ns. A held sample is read 45 ns into hold, just before the
next track phase starts.
"""
from dataclasses import dataclass

from ..layout.draw import MIM_FF_PER_UM2
from ..measure import coherent_tone

PERIOD_NS = 100.0
TRACK_NS = 50.0
RISE_AT_NS = 10.0
FS_HZ = 1e9 / PERIOD_NS
FIN_TARGET_HZ = 4.9e6
HELD_READ_NS = 45.0
PEDESTAL_READ_NS = 40.0  # a DC level's held value is read 40 ns into hold; the next level arrives 5 ns later
VDD = 3.3
VCM = 1.5  # centre of the 0.5-2.5 V input span
AMPLITUDE = 1.0  # full scale: 2 V peak to peak


@dataclass(frozen=True)
class FftPlan:
    n: int  # samples in the record
    m: int  # input cycles in the record (odd, so coprime with N)
    fin_hz: float
    skip: int  # periods simulated before the record starts

    @property
    def stop_ns(self) -> float:
        return (self.skip + self.n) * PERIOD_NS + RISE_AT_NS + TRACK_NS + HELD_READ_NS + 5.0

    def held_times_s(self):
        return [(k * PERIOD_NS + sampling_instant_ns() + HELD_READ_NS) * 1e-9
                for k in range(self.skip, self.skip + self.n)]

    def sampling_times_s(self):
        return [(k * PERIOD_NS + sampling_instant_ns()) * 1e-9 for k in range(self.skip, self.skip + self.n)]


def sampling_instant_ns(k: int = 0) -> float:
    return k * PERIOD_NS + RISE_AT_NS + TRACK_NS


def fft_plan(short: bool, skip: int = 2) -> FftPlan:
    n = 64 if short else 128
    m, fin = coherent_tone(FS_HZ, n, FIN_TARGET_HZ)
    return FftPlan(n=n, m=m, fin_hz=fin, skip=skip)


def clock_context(rise_ns: float, fall_ns: float) -> dict:
    """Numbers for the devices.j2 clock macro: 50 % of the rising edge at RISE_AT_NS."""
    return {"clk_delay_ns": RISE_AT_NS - rise_ns / 2, "track_ns": TRACK_NS, "period_ns": PERIOD_NS}


def mim_side_um(c_pf: float) -> float:
    """Side of a square cap_mim_m3_1 of capacitance c_pf: C = 2.0 fF/um2 (W+0.15)(L+0.15) (kit model)."""
    return round((c_pf * 1000.0 / MIM_FF_PER_UM2) ** 0.5 - 0.15, 3)


def staircase_pwl(periods: list) -> list:
    """PWL points (ns, V) of an input that holds periods[k] through period k's track phase and changes to
    periods[k+1] during hold, 5 ns after the held value was read (1 ns edge)."""
    pts = [(0.0, periods[0])]
    for k in range(1, len(periods)):
        t = sampling_instant_ns(k - 1) + PEDESTAL_READ_NS + 5.0
        pts += [(t, periods[k - 1]), (t + 1.0, periods[k])]
    return pts


def held_level_values(t, v, periods_idx):
    """Held value PEDESTAL_READ_NS into the hold of each listed period."""
    import numpy as np
    return np.array([np.interp((sampling_instant_ns(k) + PEDESTAL_READ_NS) * 1e-9, t, v) for k in periods_idx])
