# ==============================================================================
#  model.py   access time and failure model of the veecap macro
# ==============================================================================

"""Read access and failure probability of the macro from block figures.

Every figure enters at the three supplies 1.08, 1.2 and 1.32 V, measured at
the corner under study, and is carried to any supply between them by the
parabola through those three points.

The read access in fast mode is the sum of four stages:

    t_control  = CE to START                   measured delay of the control's own gates
    t_decode   = START to wordline             measured delay of the precharge release,
                                               wordline enable and row driver gates
    t_develop  = wordline to SAE
               = t_skew + C_rbl (V/2) / I_rbl + t_trip
                                               replica bitline discharged to half the supply
                                               by its cells' current, then the trip and tap
                                               gates (measured, fed by a ramp of that slope)
    t_output   = SAE to Q                      measured sense amplifier, LOAD and output
                                               latch delay at the predicted split

The split that the sense amplifier sees is the selected bitline's fall over
the same time, split = I_cell (t_develop - t_skew) / C_bl, and never more
than the supply.

Effects left out:
  - both capacitances are effective values, one for every supply, that absorb
    the fall of cell current as the bitline drops; the model keeps no
    dependence of current on bitline voltage
  - the bitline is taken to start falling at the wordline's 50% point, not
    where the access device turns on
  - the development after SAE, while the wordline falls, is not counted
  - the sense and output delay is measured at a fixed split; it does not follow
    a split that changes during resolution
  - wire resistance is not modelled; the extracted array holds capacitance only
  - read failure counts the split against the offset and the SNM against zero
    as independent events; write failure counts the flip against the write
    pulse; neither counts the data pattern of the neighbouring cells
"""

import math

import numpy as np
from scipy import stats

SUPPLIES = (1.08, 1.2, 1.32)


class ModelError(ValueError):
    """A block figure that is missing, not finite or not physical."""


# ------------------------------------------------------------------------------
#  Checks on block figures
# ------------------------------------------------------------------------------

def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value}")
    return value


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be above zero, not {value}")
    return value


def figure(figures, name, check=finite):
    if name not in figures:
        raise ModelError(f"block figure {name} is missing")
    return check(name, figures[name])


def sample_statistics(name, samples, least=5):
    """Mean and sigma of mismatch samples; identical samples mean no mismatch was drawn."""
    values = np.asarray([finite(name, value) for value in samples], dtype=float)
    if values.size < least:
        raise ModelError(f"{name} has {values.size} samples, fewer than {least}")
    if np.ptp(values) == 0:
        raise ModelError(f"the samples of {name} are identical, so no mismatch was drawn")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    positive(f"sigma of {name}", sigma)
    return mean, sigma


# ------------------------------------------------------------------------------
#  Supply dependence
# ------------------------------------------------------------------------------

def fit_supply(name, values, supplies=SUPPLIES):
    """Parabola through one figure at the three supplies."""
    if len(values) != len(supplies):
        raise ModelError(f"{name} has {len(values)} values for {len(supplies)} supplies")
    values = [finite(name, value) for value in values]
    return np.polynomial.Polynomial.fit(supplies, values, deg=len(supplies) - 1)


# ------------------------------------------------------------------------------
#  Stage equations
# ------------------------------------------------------------------------------

def discharge_time(capacitance, swing, current):
    """t = C dV / I"""
    return positive("capacitance", capacitance) * positive("swing", swing) / positive("current", current)


def split(current, time, capacitance):
    """dV = I t / C"""
    return positive("current", current) * finite("time", time) / positive("capacitance", capacitance)


def capacitance(current, time, swing):
    """C = I t / dV"""
    return positive("current", current) * positive("time", time) / positive("swing", swing)


def develop_time(skew, rbl_capacitance, supply, rbl_current, trip):
    """Wordline to SAE: skew, replica bitline to half supply, trip and tap gates."""
    return skew + discharge_time(rbl_capacitance, supply / 2, rbl_current) + trip


# ------------------------------------------------------------------------------
#  Failure probabilities
# ------------------------------------------------------------------------------

def tail(margin, sigma):
    """P(X < 0) for X normal with mean margin and deviation sigma."""
    return float(stats.norm.sf(finite("margin", margin) / positive("sigma", sigma)))


def log10_tail(margin, sigma):
    """log10 P(X < 0), exact far into the tail where P itself underflows."""
    return float(stats.norm.logsf(finite("margin", margin) / positive("sigma", sigma)) / math.log(10))


def log10_either(first, second):
    """log10 of the sum of two failure probabilities, which bounds their union."""
    union = np.logaddexp(first * math.log(10), second * math.log(10)) / math.log(10)
    return float(min(union, 0.0))


def split_failure(split_v, offset_mean, offset_sigma):
    """A read fails where the offset, of either sign, exceeds the split in that sense.
    The worse sense is the one the mean offset leans to."""
    return tail(split_v - abs(offset_mean), offset_sigma)


def snm_failure(snm_mean, snm_sigma):
    return tail(snm_mean, snm_sigma)


def write_failure(pulse, flip_mean, flip_sigma):
    return tail(pulse - flip_mean, flip_sigma)


def either(first, second):
    return 1 - (1 - first) * (1 - second)


# ------------------------------------------------------------------------------
#  The model at one supply
# ------------------------------------------------------------------------------

class Model:
    """Fitted block figures of one corner.

    blocks maps each figure name to its three values at SUPPLIES. Times are in
    seconds, currents in amperes, voltages in volts, charge in coulombs."""

    NAMES = (
        "cell_current", "rbl_current", "bl_capacitance", "rbl_capacitance",
        "control_delay", "decode_delay", "skew", "trip_fast", "trip_margin",
        "output_delay", "write_pulse",
        "offset_mean", "offset_sigma", "snm_mean", "snm_sigma",
        "flip_mean", "flip_sigma", "qcrit",
    )
    POSITIVE = {"cell_current", "rbl_current", "bl_capacitance", "rbl_capacitance",
                "control_delay", "decode_delay", "trip_fast", "trip_margin", "output_delay",
                "write_pulse", "offset_sigma", "snm_sigma", "flip_mean", "flip_sigma", "qcrit"}

    def __init__(self, blocks):
        self.fits = {}
        for name in self.NAMES:
            if name not in blocks:
                raise ModelError(f"block figure {name} is missing")
            values = blocks[name]
            if name in self.POSITIVE:
                values = [positive(name, value) for value in values]
            self.fits[name] = fit_supply(name, values)
        # One effective capacitance serves every supply
        self.fits["bl_capacitance"] = np.polynomial.Polynomial([float(np.mean(blocks["bl_capacitance"]))])
        self.fits["rbl_capacitance"] = np.polynomial.Polynomial([float(np.mean(blocks["rbl_capacitance"]))])

    def at(self, name, supply):
        return float(self.fits[name](supply))

    def stages(self, supply, mode=0):
        trip = self.at("trip_margin" if mode else "trip_fast", supply)
        develop = develop_time(self.at("skew", supply), self.at("rbl_capacitance", supply), supply,
                               self.at("rbl_current", supply), trip)
        return {
            "control": self.at("control_delay", supply),
            "decode": self.at("decode_delay", supply),
            "develop": develop,
            "output": self.at("output_delay", supply),
        }

    def access(self, supply, mode=0):
        return sum(self.stages(supply, mode).values())

    def split(self, supply, mode=0):
        develop = self.stages(supply, mode)["develop"] - self.at("skew", supply)
        return min(split(self.at("cell_current", supply), develop, self.at("bl_capacitance", supply)), supply)

    def read_failure(self, supply, mode=0):
        sense = split_failure(self.split(supply, mode), self.at("offset_mean", supply), self.at("offset_sigma", supply))
        return either(sense, snm_failure(self.at("snm_mean", supply), self.at("snm_sigma", supply)))

    def read_failure_log10(self, supply, mode=0):
        sense = log10_tail(self.split(supply, mode) - abs(self.at("offset_mean", supply)), self.at("offset_sigma", supply))
        return log10_either(sense, log10_tail(self.at("snm_mean", supply), self.at("snm_sigma", supply)))

    def write_failure(self, supply):
        return write_failure(self.at("write_pulse", supply), self.at("flip_mean", supply), self.at("flip_sigma", supply))

    def write_failure_log10(self, supply):
        return log10_tail(self.at("write_pulse", supply) - self.at("flip_mean", supply), self.at("flip_sigma", supply))


def access_error_pct(model_ns, transistor_ns):
    """Model against transistors, as a share of the transistor figure."""
    return 100 * (finite("model access", model_ns) - positive("transistor access", transistor_ns)) / transistor_ns
