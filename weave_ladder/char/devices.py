"""A fast spline model of one device at one length, for the transconductor's DC solve."""
import math
from functools import lru_cache

import numpy as np
from scipy.interpolate import RectBivariateSpline

from weave_ladder.char import lookup

VDS_MIN = 0.05


class Model:
    """The table of a device and corner at one length (the two grid lengths around it blended
    in log L, as lookup does), fitted on each V_SB grid slice with a bicubic spline over
    (V_DS, V_GS) and linear between slices. On a grid point every value is the table's own.

    lookup takes about 5 ms a point, and the DC solve asks for thousands. Voltages are
    magnitudes (PMOS: V_SG, V_SD, V_BS)."""

    def __init__(self, device, corner, l_um):
        table = lookup.load_table(device, corner)
        l_grid, vsb_grid, vds_grid, vgs_grid = table["axes"]
        lookup.check_range("l_um", l_um, l_grid)
        self.device, self.corner, self.l_um = device, corner, float(l_um)
        self.vsb = np.asarray(vsb_grid, dtype=float)
        self.vds = np.asarray(vds_grid, dtype=float)
        self.vgs = np.asarray(vgs_grid, dtype=float)

        data = table["data"]
        parts = lookup.weights(l_grid, l_um, log=True)
        self.splines = []
        for j in range(len(self.vsb)):
            grids = {}
            for q, log in (("id_a_per_um", True), ("gm_id_per_v", False), ("gm_gds", True),
                           ("cgg_f_per_um", True)):
                total = 0.0
                for i, w in parts:
                    value = data[q][i, j]
                    total = total + w * (np.log(value) if log else value)
                grids[q] = RectBivariateSpline(self.vds, self.vgs, total, kx=3, ky=3)
            self.splines.append(grids)

    def _slice_value(self, j, q, vds, vgs):
        return float(self.splines[j][q](vds, vgs)[0, 0])

    def _value(self, q, vgs, vds, vsb):
        # Held to the table's range. The caller names a device its solution leaves outside
        # (weave_ladder.ota.topology checks every device).
        vgs = min(max(vgs, self.vgs[0]), self.vgs[-1])
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        vsb = min(max(vsb, self.vsb[0]), self.vsb[-1])

        j = int(np.searchsorted(self.vsb, vsb, side="right")) - 1
        j = min(max(j, 0), len(self.vsb) - 2)
        t = (vsb - self.vsb[j]) / (self.vsb[j + 1] - self.vsb[j])
        return (1 - t) * self._slice_value(j, q, vds, vgs) + t * self._slice_value(j + 1, q, vds,
                                                                                   vgs)

    def id_a_per_um(self, vgs, vds, vsb=0.0):
        """I_D / W (A/um) at V_GS, V_DS >= 0 and V_SB. Outside the table's V_DS range the
        current goes on as a channel in triode would: proportional to V_DS below VDS_MIN, so
        that the solve sees no step at V_DS = 0, and at the last slope above the table."""
        if vds < VDS_MIN:
            return max(vds, 0.0) / VDS_MIN * math.exp(self._value("id_a_per_um", vgs, VDS_MIN,
                                                                   vsb))
        current = math.exp(self._value("id_a_per_um", vgs, vds, vsb))
        if vds > self.vds[-1]:
            below = math.exp(self._value("id_a_per_um", vgs, self.vds[-2], vsb))
            current += (current - below) / (self.vds[-1] - self.vds[-2]) * (vds - self.vds[-1])
        return current

    def point(self, vgs, vds, vsb=0.0):
        vds = max(vds, VDS_MIN)
        return {"id_a_per_um": self.id_a_per_um(vgs, vds, vsb),
                "gm_id_per_v": self._value("gm_id_per_v", vgs, vds, vsb),
                "gm_gds": math.exp(self._value("gm_gds", vgs, vds, vsb)),
                "cgg_f_per_um": math.exp(self._value("cgg_f_per_um", vgs, vds, vsb))}

    def vgs_at(self, id_a_per_um, vds, vsb=0.0):
        """The V_GS at which I_D / W is id_a_per_um (bisection on the monotone current)."""
        lo, hi = float(self.vgs[0]), float(self.vgs[-1])
        if not self.id_a_per_um(lo, vds, vsb) < id_a_per_um < self.id_a_per_um(hi, vds, vsb):
            raise lookup.OutsideTable("vgs_v", f"{self.device} {self.corner} L = "
                                               f"{self.l_um:g} um: I_D/W = {id_a_per_um:.3g} "
                                               f"A/um lies outside V_GS 0..1.2 V")

        target = math.log(id_a_per_um)
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if math.log(self.id_a_per_um(mid, vds, vsb)) < target:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


@lru_cache(maxsize=None)
def model(device, corner, l_um):
    return Model(device, corner, round(float(l_um), 6))
