"""Small-signal model of the VDTA biquad with its LP DC path and buffer."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Biquad:
    gm1: float = 3.14e-6
    gm2: float = 3.14e-6
    c1: float = 5e-12
    c2: float = 5e-12
    c3: float = 5e-12
    r1: float = 221e3
    r2: float = 2e6
    go: float = 0.0
    buffer_hz: float = 0.0
    buffer_q: float = 0.707
    lag_hz: float = 0.0

    @property
    def f0(self):
        return np.sqrt(self.gm1 * self.gm2 / (self.c1 * self.c3)) / (2 * np.pi)

    @property
    def q(self):
        return self.r1 * np.sqrt(self.gm1 * self.gm2 * self.c1 / self.c3)

    def poles(self):
        """Poles of the HP-BP loop in rad/s, each stage's gm with its one-pole lag."""
        c1_r1 = np.array([self.c1, 1 / self.r1 + self.go])
        c3 = np.array([self.c3, self.go])
        loop = np.array([self.gm1 * self.gm2])
        if self.lag_hz > 0:
            lag = np.array([1 / (2 * np.pi * self.lag_hz), 1])
            c1_r1 = np.polymul(c1_r1, lag)
            c3 = np.polymul(c3, lag)
        return np.roots(np.polyadd(np.polymul(c1_r1, c3), loop))

    def responses(self, freq):
        """Return HP, BP, LP and LPO over VIN at each frequency."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        hp = np.empty_like(s)
        bp = np.empty_like(s)
        lp = np.empty_like(s)

        # Nodal equations in HP, BP, LP with VIN = 1 and VCM as ground
        for k, sk in enumerate(s):
            lag = 1 + sk / (2 * np.pi * self.lag_hz) if self.lag_hz > 0 else 1
            gm1, gm2 = self.gm1 / lag, self.gm2 / lag
            matrix = np.array([
                [sk * self.c1 + 1 / self.r1 + self.go, -gm2, 0],
                [gm1, sk * self.c3 + self.go, 0],
                [0, gm2, sk * self.c2 + 1 / self.r2 + self.go],
            ])
            source = np.array([sk * self.c1, 0, 1 / self.r2])
            hp[k], bp[k], lp[k] = np.linalg.solve(matrix, source)

        lpo = lp.copy()
        if self.buffer_hz > 0:
            wb = 2 * np.pi * self.buffer_hz
            lpo = lp / (1 + s / (wb * self.buffer_q) + (s / wb) ** 2)
        return hp, bp, lp, lpo
