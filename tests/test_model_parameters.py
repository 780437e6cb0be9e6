import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import parameters  # noqa: E402
from model.parameters import load, nominal_parameters, save  # noqa: E402


def test_round_trip(tmp_path):
    original = nominal_parameters()
    path = tmp_path / "tt.json"
    save(original, path)
    assert load(path) == original


def test_plan_values():
    p = nominal_parameters()
    assert (p.icp_a, p.r_ohm, p.c1_f, p.c2_f) == (72e-6, 16e3, 36e-12, 1.5e-12)
    assert p.tuning_vctrl_v == [0.45, 0.9, 1.35]
    assert p.tuning_ratio[1] == [[pytest.approx(r) for r in (0.9325, 1.0, 1.0675)]] * 2
    assert (p.bank_units, p.bank_mid) == (48, 24)
    assert p.icp_ratio(3) == 1.5 and p.icp_ratio(0) == 0.75


def write(tmp_path, data):
    path = tmp_path / "set.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda d: d.pop("c2_f"),
    lambda d: d.update(extra_f=1.0),
    lambda d: d.update(r_ohm=-16e3),
    lambda d: d.update(c1_f="36p"),
    lambda d: d.update(pole_hz=None),
    lambda d: d.update(band_f_hz=d["band_f_hz"][:2]),
    lambda d: d.update(tuning_band=[[16, 4]] * 3),
    lambda d: d.update(pump_width_s=[[1e-9, -1e-9]]),
    lambda d: d.update(pump_width_s=[-1e-9, 1e-9]),
    lambda d: d.update(pump_gain_a=72e-6),
    lambda d: d.update(pump_vctrl_v=[0.45, 0.9]),
    lambda d: d.update(phwin_out_lead_s=1e-9),
    lambda d: d.update(vtoi_delay_s=[-1e-10]),
    lambda d: d.update(vtoi_delay_s=0.5e-9),
    lambda d: d.update(pole_hz=80e6),
    lambda d: d.update(pole_hz=[80e6, 90e6]),
    lambda d: d.update(pole_hz=[0.0]),
    lambda d: d.pop("vtoi_band"),
    lambda d: d.update(vtoi_band=[]),
    lambda d: d.update(vtoi_band=[32]),
    lambda d: d.update(vtoi_band=[16.5]),
    lambda d: d.pop("vtoi_doublet_ratio"),
    lambda d: d.update(vtoi_doublet_ratio=[[1.1]], vtoi_doublet_tau_s=[[]]),
    lambda d: d.update(vtoi_doublet_ratio=[[1.1]], vtoi_doublet_tau_s=[[-3e-5]]),
    lambda d: d.update(vtoi_doublet_ratio=[[0.0]], vtoi_doublet_tau_s=[[3e-5]]),
    lambda d: d.update(vtoi_doublet_ratio=[[1.1, 1.02]], vtoi_doublet_tau_s=[[3e-7, 3e-5]]),
    lambda d: d.update(vtoi_doublet_ratio=[1.1], vtoi_doublet_tau_s=[3e-5]),
    lambda d: d.update(vtoi_doublet_ratio=1.1, vtoi_doublet_tau_s=3e-5),
    lambda d: d.pop("phwin_in_lag_s"),
    lambda d: d.update(vwh_v=0.8),
    lambda d: d.update(divider_delay_s=25e-9),
    lambda d: d.pop("tuning_ratio"),
    lambda d: d.update(tuning_vctrl_v=[0.45, 0.95, 1.35]),
    lambda d: d.update(tuning_vctrl_v=[0.9, 1.35, 1.5]),
    lambda d: d.update(tuning_ratio=[[[0.93, 1.0, 1.07]]] * 3),
    lambda d: d.update(tuning_ratio=[[[0.93, 1.0, 0.99]] * 2] * 3),
    lambda d: d.update(tuning_ratio=[[[0.93, 1.01, 1.07]] * 2] * 3),
    lambda d: d.update(tuning_ratio=[[[0.93, 1.0]] * 2] * 3),
])
def test_garbled_sets_fail(tmp_path, change):
    data = parameters.to_dict(nominal_parameters())
    change(data)
    with pytest.raises(ValueError):
        load(write(tmp_path, data))


TWO_BANDS = {"vtoi_band": [12, 25], "pole_hz": [290e6, 142e6], "vtoi_delay_s": [0.07e-9, 0.99e-9],
             "vtoi_doublet_ratio": [[1.01, 1.0], [1.13, 1.027]], "vtoi_doublet_tau_s": [[24e-6, 0.28e-6], [38e-6, 0.28e-6]]}


def test_two_band_set_loads(tmp_path):
    data = {**parameters.to_dict(nominal_parameters()), **TWO_BANDS}
    params = load(write(tmp_path, data))
    assert params.vtoi_at(25) == (142e6, 0.99e-9, (1.13, 1.027), (38e-6, 0.28e-6))


@pytest.mark.parametrize("change", [
    lambda d: d["pole_hz"].pop(),
    lambda d: d["vtoi_delay_s"].append(0.0),
    lambda d: d["vtoi_doublet_ratio"].pop(),
    lambda d: d["vtoi_doublet_ratio"][0].pop(),
    lambda d: d["vtoi_doublet_tau_s"][1].pop(),
    lambda d: d["vtoi_doublet_tau_s"][1].reverse(),
    lambda d: d["vtoi_doublet_ratio"].__setitem__(1, None),
    lambda d: d["pole_hz"].__setitem__(1, "142M"),
    lambda d: d["vtoi_band"].reverse(),
    lambda d: d.update(vtoi_band=[12, 12]),
])
def test_garbled_band_entry_fails(tmp_path, change):
    data = {**parameters.to_dict(nominal_parameters()), **json.loads(json.dumps(TWO_BANDS))}
    change(data)
    with pytest.raises(ValueError):
        load(write(tmp_path, data))


def test_non_finite_values_fail(tmp_path):
    data = parameters.to_dict(nominal_parameters())
    data["band_f_hz"][0][3] = math.inf
    with pytest.raises(ValueError):
        parameters.from_dict(data)
    path = tmp_path / "nan.json"
    path.write_text(json.dumps(parameters.to_dict(nominal_parameters())).replace("1.5e-12", "NaN"))
    with pytest.raises(ValueError):
        load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "none.json")


def test_an_older_set_with_fixed_share_fails_with_what_replaced_it(tmp_path):
    data = parameters.to_dict(nominal_parameters())
    data["fixed_share"] = data.pop("band_step_slow_share")
    with pytest.raises(ValueError, match="fixed_share is retired.*band_step_slow_share"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("share, loads", [(-0.042, True), (0.022, True), (-1.0, False), (1.0, False),
                                          (0.89, True), ("0.02", False)])
def test_slow_share_lies_within_minus_one_and_one(tmp_path, share, loads):
    data = parameters.to_dict(nominal_parameters())
    data["band_step_slow_share"] = share
    if loads:
        assert load(write(tmp_path, data)).band_step_slow_share == share
    else:
        with pytest.raises(ValueError):
            load(write(tmp_path, data))
