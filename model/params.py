# ----------------------------------------------------------------------
# params.py  model parameters of one corner
# ----------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

XIN_POSITIONS = 4
ABSOLUTE_ZERO_C = -273.15


@dataclasses.dataclass(frozen=True)
class Params:
    corner:              str
    temp_c:              float
    vdd_v:               float
    mim_scale:           float
    c_dac_f:             float
    c_i1_f:              float
    c_fb_f:              float
    c_s2_f:              float
    c_i2_f:              float
    ota1_gain_db:        float
    ota2_gain_db:        float
    int1_tau_s:          float
    int1_slew_v_per_s:   float
    int1_window_s:       float
    int2_tau_s:          float
    int2_slew_v_per_s:   float
    int2_window_s:       float
    z_sum_re_ohm:        float
    z_sum_im_ohm:        float
    c_xin_chip_f:        tuple
    t_phi1_fall_s:       float
    t_phi2_fall_s:       float
    comparator_offset_v: float
    ota1_noise_v2:       float
    v1_noise_v2:         float
    z_vcm_re_ohm:        float
    z_vcm_im_ohm:        float
    c_fb_sigma_rel:      float
    c_dac_sigma_rel:     float

    @property
    def z_sum(self):
        return complex(self.z_sum_re_ohm, self.z_sum_im_ohm)

    @property
    def z_vcm(self):
        return complex(self.z_vcm_re_ohm, self.z_vcm_im_ohm)


FIELDS = [field.name for field in dataclasses.fields(Params)]

# ======================================================================
# Value rules
# ======================================================================
POSITIVE = {
    "vdd_v", "mim_scale", "c_dac_f", "c_i1_f", "c_fb_f", "c_s2_f", "c_i2_f",
    "int1_tau_s", "int1_slew_v_per_s", "int1_window_s",
    "int2_tau_s", "int2_slew_v_per_s", "int2_window_s",
    "t_phi1_fall_s", "t_phi2_fall_s",
}
NON_NEGATIVE = {"ota1_noise_v2", "v1_noise_v2", "c_fb_sigma_rel", "c_dac_sigma_rel"}


def _number(source, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{source}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"{source}: {key} is {value!r}, not a finite number")
    return float(value)


def _checked(source, key, value):
    if key == "corner":
        if not isinstance(value, str) or not value.strip():
            raise ValueError(f"{source}: corner is {value!r}, not a corner name")
        return value

    if key == "c_xin_chip_f":
        if not isinstance(value, list) or len(value) != XIN_POSITIONS:
            raise ValueError(f"{source}: c_xin_chip_f must be a list of {XIN_POSITIONS} capacitances, "
                             f"one per position, not {value!r}")
        entries = tuple(_number(source, f"c_xin_chip_f[{index}]", item) for index, item in enumerate(value))
        for index, item in enumerate(entries):
            if item <= 0.0:
                raise ValueError(f"{source}: c_xin_chip_f[{index}] is {item:g} F, not positive")
        return entries

    number = _number(source, key, value)
    if key in POSITIVE and number <= 0.0:
        raise ValueError(f"{source}: {key} is {number:g}, not positive")
    if key in NON_NEGATIVE and number < 0.0:
        raise ValueError(f"{source}: {key} is {number:g}, negative")
    if key == "temp_c" and number < ABSOLUTE_ZERO_C:
        raise ValueError(f"{source}: temp_c is {number:g}, below absolute zero")
    return number


def from_dict(data, source="parameters"):
    """A Params from a mapping of every key, each checked."""
    if not isinstance(data, dict):
        raise ValueError(f"{source}: expected one JSON object of parameters")
    missing = [key for key in FIELDS if key not in data]
    if missing:
        raise ValueError(f"{source}: missing key {', '.join(missing)}")
    unknown = sorted(set(data) - set(FIELDS))
    if unknown:
        raise ValueError(f"{source}: unknown key {', '.join(unknown)}")

    values = {key: _checked(source, key, data[key]) for key in FIELDS}
    if values["t_phi2_fall_s"] <= values["t_phi1_fall_s"]:
        raise ValueError(f"{source}: t_phi2_fall_s ({values['t_phi2_fall_s']:g}) is not after "
                         f"t_phi1_fall_s ({values['t_phi1_fall_s']:g})")
    return Params(**values)


# ======================================================================
# Files
# ======================================================================

def load(path):
    """Read a parameter file; ValueError names the file and the key at fault."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such parameter file") from None
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None
    return from_dict(data, str(path))


def write(path, params):
    data = dataclasses.asdict(params)
    data["c_xin_chip_f"] = list(params.c_xin_chip_f)
    Path(path).write_text(json.dumps(data, indent=2, allow_nan=False) + "\n")


# ======================================================================
# Ideal loop
# ======================================================================

def ideal():
    """Parameters under which the model is the ideal loop.

    The gain of 400 dB makes 1/(A beta) vanish against 1 in double precision,
    the time constants are far below the windows, and the temperature is
    absolute zero, so kT/C is zero as well.
    """
    c_dac = 0.546e-12
    c_i1 = 5.0 * c_dac
    c_i2 = 0.546e-12
    return Params(
        corner="ideal",
        temp_c=ABSOLUTE_ZERO_C,
        vdd_v=3.3,
        mim_scale=1.0,
        c_dac_f=c_dac,
        c_i1_f=c_i1,
        c_fb_f=c_i1 / 2.0,
        c_s2_f=2.0 * c_i2,
        c_i2_f=c_i2,
        ota1_gain_db=400.0,
        ota2_gain_db=400.0,
        int1_tau_s=1e-12,
        int1_slew_v_per_s=1e15,
        int1_window_s=243e-9,
        int2_tau_s=1e-12,
        int2_slew_v_per_s=1e15,
        int2_window_s=243e-9,
        z_sum_re_ohm=0.0,
        z_sum_im_ohm=0.0,
        c_xin_chip_f=(4.75e-12, 2.30e-12, 2.55e-12, 4.55e-12),
        t_phi1_fall_s=250e-9,
        t_phi2_fall_s=500e-9,
        comparator_offset_v=0.0,
        ota1_noise_v2=0.0,
        v1_noise_v2=0.0,
        z_vcm_re_ohm=0.0,
        z_vcm_im_ohm=0.0,
        c_fb_sigma_rel=0.0,
        c_dac_sigma_rel=0.0,
    )
