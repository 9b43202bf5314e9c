"""khutap's phase-domain model (architecture.md, Loop and Sequence)."""

import math

import numpy as np

from model import loop
from model.params import Params
from model.plant import Plant
from model.sequence import Sequence


def figures(params, fin_hz, duty_pct, seed=1):
    """The model bench's figures at one corner and rate."""
    out = {}
    seq = Sequence(Plant(params, fin_hz, duty_pct, seed))
    cycles = seq.run()
    out["lock_cycles"] = cycles if cycles is not None else math.inf
    out["band_kept"] = seq.band
    out["trim_pol"], out["trim_code"] = seq.pol, seq.code
    obs = seq.plant.step(8)
    out["duty_out_pct"] = obs["duty_out_pct"]
    out["vctrl_lock_v"] = obs["vctrl"]

    (a_max, band_max, v_max), (a_min, band_min, v_min) = loop.worst_a(params, fin_hz, duty_pct)
    out["a"] = loop.loop_factor(params, obs["vctrl"], seq.band)
    out["a_max"], out["a_max_band"], out["a_max_v"] = a_max, band_max, v_max
    out["a_min"] = a_min
    out["bw_ratio"] = loop.f3db_ratio(a_max)

    errors, v0 = loop.step_response(params, fin_hz, duty_pct, seq.band, seed)
    n = loop.settle_cycles(errors)
    out["n_model"] = n if n is not None else math.inf
    out["step_vctrl_v"] = v0
    out["step_spe_ps"] = float(np.mean(np.abs(errors[-loop.WINDOW:]))) * 1e12
    out["n_first_order"] = math.log(10) / out["a"] if out["a"] > 0 else math.inf
    return out
