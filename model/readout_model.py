"""Readout model

The readout integrates the charge difference of the die Cx and the reference
Cref on Cf. The offset-storage capacitor Cos sits between the sense node and
the amplifier's inverting input N, whose own capacitance to AC ground is Cin.

Finite gain
-----------
In the integrate phase, EXC falls and REFD rises by VP. Take every voltage as
its change from the end of the reset phase, vS on SENSE, vN on N and Vo on
OUT. The sense node is isolated, so the charges on its plates add to zero::

    Cx (vS + VP) + Cref (vS - VP) + Cps vS + Cf (vS - Vo) + Cos (vS - vN) = 0

N is isolated too, so Cos and Cin divide the sense voltage onto it, and the
amplifier of DC gain A0 drives OUT::

    Cos (vN - vS) + Cin vN = 0      so  vN = vS Cos / (Cos + Cin)
    Vo = -A0 vN                     so  vS = -Vo (1 + Cin/Cos) / A0

Cos (vS - vN) is then vS Cos Cin / (Cos + Cin), and substitution gives::

    Vo = VP (Cx - Cref) / Cf / (1 + e)
    e  = [(Cx + Cref + Cps + Cf)(1 + Cin/Cos) + Cin] / (A0 Cf)

To first order this is VP (Cx - Cref)/Cf (1 - e). It is the error of
equation (4) of "A high-performance microflowmeter with built-in self test"
(section "Accuracy and resolution") for this circuit. With Cin = 0 it is
1/A0 + (Cx + Cref + Cps)/(A0 Cf), and the input capacitance raises every
capacitance on the sense node by 1 + Cin/Cos and adds Cin itself. A0 and Cin
are taken in place, so Cin also holds the Miller share of every capacitance
from N to a node that moves.

Charge and leakage
------------------
The switches leave a signal-independent charge q_inj on the sense node when
the reset phase ends, and leakage adds i_leak t_int by the sample, where
i_leak depends on the output level. Both integrate on Cf::

    VOUT = VCM + [VP (Cx - Cref) + q_inj + i_leak(VOUT) t_int] / [Cf (1 + e)]

i_leak is linear in VOUT between its values at the two hold levels. A0 and
Cin are large-signal values from VCM to the full-scale output of the same
sign (a0_pos, cin_pos_f above VCM, a0_neg, cin_neg_f below).

Noise per sample
----------------
kT/(Cos + Cin) is frozen on Cos when S_AZ opens, and kT/C_SENSE on the sense
node when S_X opens, with C_SENSE = Cx + Cref + Cps + Cf. The amplifier adds
v_amp_reset on Cos in the reset phase and v_amp_out at OUT in the integrate
phase. Each frozen sample reaches the input through the charge balance of
integrate: a voltage held across Cos with C_SENSE (1 + Cin/Cos) + Cin, the
sense sample with C_SENSE + Cos Cin/(Cos + Cin), and the integrate noise with
Cf. Referred to the input as charge over VP::

    w_os = C_SENSE (1 + Cin/Cos) + Cin
    w_sense = C_SENSE + Cos Cin / (Cos + Cin)
    q^2 = w_os^2 [kT/(Cos + Cin) + v_amp_reset^2] + w_sense^2 kT/C_SENSE + Cf^2 v_amp_out^2
    noise = sqrt(q^2) / VP

The noise bench weights every device by the charge it leaves on the N and
SENSE islands, which this lumped form does not resolve.
"""

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN
from scipy.constants import zero_Celsius as KELVIN


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    temp_c: float
    vp_v: float
    vcm_v: float
    cref_f: float
    cf_f: float
    cos_f: float
    cps_f: float
    cin_pos_f: float
    cin_neg_f: float
    a0_pos: float
    a0_neg: float
    q_inj_c: float
    i_leak_pos_a: float
    i_leak_neg_a: float
    v_hold_pos_v: float
    v_hold_neg_v: float
    t_int_s: float
    v_amp_reset_v: float
    v_amp_out_v: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            unbounded = field.name.startswith("a0_") and value == math.inf
            if not isinstance(value, (int, float)) or not (math.isfinite(value) or unbounded):
                raise ParameterError(f"{field.name} = {value!r} is not a finite number")
        for name in ("vp_v", "cref_f", "cf_f", "cos_f", "t_int_s"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("cps_f", "cin_pos_f", "cin_neg_f", "a0_pos", "a0_neg",
                     "v_amp_reset_v", "v_amp_out_v"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")
        if self.v_hold_pos_v <= self.v_hold_neg_v:
            raise ParameterError("v_hold_pos_v must lie above v_hold_neg_v")
        if self.temp_c <= -KELVIN:
            raise ParameterError("temp_c lies below absolute zero")

    def replace(self, **changes):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        unknown = set(changes) - set(values)
        if unknown:
            raise ParameterError(f"unknown parameters: {', '.join(sorted(unknown))}")
        values.update(changes)
        return Parameters(**values)


NAMES = tuple(field.name for field in fields(Parameters))
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*(#.*)?$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?inf")


def read_parameters(path):
    """Read a parameter file of 'name = value' lines, every name exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = LINE.match(stripped)
        if not match:
            raise ParameterError(f"{path.name} line {number}: cannot read '{stripped}'")
        name, value = match.group(1), match.group(2)
        if name not in NAMES:
            raise ParameterError(f"{path.name} line {number}: unknown parameter {name}")
        if name in values:
            raise ParameterError(f"{path.name} line {number}: {name} given twice")
        if not NUMBER.fullmatch(value):
            raise ParameterError(f"{path.name} line {number}: {name} = '{value}' is not a number")
        values[name] = float(value)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path.name}: missing {', '.join(missing)}")
    return Parameters(**values)


def write_parameters(parameters, path, header=()):
    lines = [f"# {line}" for line in header]
    lines += [f"{name} = {getattr(parameters, name):.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def finite_gain_error(cx, cref, cps, cf, cos, cin, a0):
    """e of the transfer; an infinite A0 gives zero."""
    return ((cx + cref + cps + cf) * (1 + cin / cos) + cin) / (a0 * cf)


def leakage(parameters, vout):
    """i_leak, linear in VOUT through its values at the two hold levels."""
    p = parameters
    slope = (p.i_leak_pos_a - p.i_leak_neg_a) / (p.v_hold_pos_v - p.v_hold_neg_v)
    return p.i_leak_neg_a + slope * (vout - p.v_hold_neg_v)


def vout(parameters, dc, cps=None, passes=4):
    """VOUT for a die at Cref + dc (farad), with the bench's stray or cps."""
    p = parameters
    cps = p.cps_f if cps is None else cps
    cx = p.cref_f + np.asarray(dc, dtype=float)
    charge = p.vp_v * (cx - p.cref_f) + p.q_inj_c

    # Gain and leakage depend on the output, so iterate a few passes.
    result = p.vcm_v + charge / p.cf_f
    for _ in range(passes):
        above = result >= p.vcm_v
        a0 = np.where(above, p.a0_pos, p.a0_neg)
        cin = np.where(above, p.cin_pos_f, p.cin_neg_f)
        error = finite_gain_error(cx, p.cref_f, cps, p.cf_f, p.cos_f, cin, a0)
        total = charge + leakage(p, result) * p.t_int_s
        result = p.vcm_v + total / (p.cf_f * (1 + error))
    return result


def ideal_slope(parameters):
    """VP/Cf in V/F."""
    return parameters.vp_v / parameters.cf_f


def transfer_fit(dc, volts):
    """Least-squares line of VOUT against dc: slope, offset and largest residual."""
    dc = np.asarray(dc, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if dc.size < 3 or dc.size != volts.size:
        raise ValueError("need three or more points of dc and VOUT")
    slope, offset = np.polyfit(dc, volts, 1)
    residual = volts - (offset + slope * dc)
    return slope, offset, residual


def gain_error_pct(parameters, cps=None, span=2e-12):
    """Slope between -span and +span over VP/Cf, in percent."""
    dc = np.linspace(-span, span, 9)
    slope, _, _ = transfer_fit(dc, vout(parameters, dc, cps))
    return 100 * (slope / ideal_slope(parameters) - 1)


def noise_ff(parameters, dc=0.0, cps=None):
    """Input-referred noise per sample, in fF."""
    p = parameters
    cps = p.cps_f if cps is None else cps
    kt = BOLTZMANN * (p.temp_c + KELVIN)
    c_sense = (p.cref_f + dc) + p.cref_f + cps + p.cf_f
    cin = (p.cin_pos_f + p.cin_neg_f) / 2
    w_os = c_sense * (1 + cin / p.cos_f) + cin
    w_sense = c_sense + p.cos_f * cin / (p.cos_f + cin)
    q_squared = (w_os ** 2 * (kt / (p.cos_f + cin) + p.v_amp_reset_v ** 2)
                 + w_sense ** 2 * kt / c_sense + p.cf_f ** 2 * p.v_amp_out_v ** 2)
    return math.sqrt(q_squared) / p.vp_v * 1e15
