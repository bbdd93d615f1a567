# ============================================================================
# model.py  Behavioural model of the orpin conveyor
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

# ----------------------------------------------------------------------------
# Constants of the circuit and its benches
# ----------------------------------------------------------------------------

RS            = 20e3     # ohm, sense-FET Norton resistance
C_CAP         = 4e-12    # F, integration capacitor
T_INTEGRATE   = 2e-6     # s, integration time of one trial
FULL_SCALE    = 100e-6   # A, peak input each way
OFFSET_LIMIT  = 0.5e-6   # A, offset after calibration
Y_CALIBRATION = 2.1      # V
CODE_MID      = 32
BITS          = 6
MICRO         = 1e6


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Mirror:
    """Output current against input current of one mirror alone."""
    iin:  np.ndarray
    iout: np.ndarray
    gain: float = 1.0      # mismatch of one sample, as a factor on the ratio

    def output(self, current):
        # np.interp would hold the last value past the run
        if np.any(np.asarray(current) < self.iin[0]) or np.any(np.asarray(current) > self.iin[-1]):
            raise ModelError("mirror input current outside the mirror's run")
        return self.gain * np.interp(current, self.iin, self.iout)


@dataclass(frozen=True)
class FollowerLaw:
    """Class-AB law of the op-amp alone: Itop and Ibot against their difference."""
    difference: np.ndarray
    itop:       np.ndarray
    vos:        float


@dataclass(frozen=True)
class Dac:
    """Source and sink weights of the DAC into ZI at the run-mode level."""
    source:  float          # A, the 32-unit source, code 0
    weights: tuple          # A, sink of each bit, LSB first
    half:    float          # A, the half unit during calibration

    @property
    def lsb(self):
        return (sum(self.weights)) / (2 ** BITS - 1)

    def current(self, code):
        sink = sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)
        return self.source - sink


@dataclass(frozen=True)
class Corner:
    """Everything the model needs at one corner, one law per Y level."""
    laws:          dict     # Y level -> FollowerLaw
    mirror_p:      Mirror
    mirror_n:      Mirror
    dac:           Dac
    z_shift:       float    # A, extra current out of ZI at 1.0 V against 2.5 V
    cmp_offset:    float    # V, comparator input offset
    noise_rms:     float    # A, output noise from 1 kHz to 1 MHz


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

def source_current(ix, vos):
    """Current that the followers deliver to X: Itop - Ibot = Ix + Vos/Rs."""
    return ix + vos / RS


def follower_split(ix, law, vos_shift=0.0):
    """Itop and Ibot on the class-AB law for an input current Ix."""
    drive = source_current(ix, law.vos + vos_shift)
    if np.any(drive < law.difference[0]) or np.any(drive > law.difference[-1]):
        raise ModelError("input current outside the op-amp run")
    itop = np.interp(drive, law.difference, law.itop)
    return itop, itop - drive


def mirror_error(current, mirror):
    """Ratio error a of one mirror at its input current, (1 + a) I = Iout."""
    return mirror.output(current) / current - 1


def core_current(ix, corner, y_level, vos_shift=0.0, mirror_p=None, mirror_n=None):
    """Current out of ZI from both mirrors: (1 + a_t) Itop - (1 + a_b) Ibot."""
    itop, ibot = follower_split(ix, corner.laws[y_level], vos_shift)
    top = mirror_p or corner.mirror_p
    bottom = mirror_n or corner.mirror_n
    return top.output(itop) - bottom.output(ibot)


def conveyed(ix, corner, y_level, code=CODE_MID):
    """Iz in run mode: the core plus the DAC at its code."""
    return core_current(ix, corner, y_level) + corner.dac.current(code)


def comparator_current(v_offset):
    """Current into CAP that lifts it by the comparator offset in one trial."""
    return C_CAP * v_offset / T_INTEGRATE


def output_noise_rms(frequency, density, low=1e3, high=1e6):
    """Output noise current from a density in A/sqrt(Hz), integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 2 or frequency[band][0] > low * 1.01 or frequency[band][-1] < high * 0.99:
        raise ModelError("noise density does not span 1 kHz to 1 MHz")
    power = density[band] ** 2
    steps = np.diff(frequency[band])
    return math.sqrt(float(np.sum(steps * (power[1:] + power[:-1]) / 2)))


def dynamic_range_db(noise_rms, peak=FULL_SCALE):
    """A full-scale sine over the output noise."""
    return 20 * math.log10(peak / math.sqrt(2) / noise_rms)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search(decide):
    """The rounding search of orpin_sar, register for register.

    decide(code) is the comparator's reading with the trial code applied,
    True when CAP ends above VREF.
    """
    code, trial = CODE_MID, 0
    while True:
        # with no trial bit yet the kept code is the same either way
        reading = decide(code) if trial else False
        kept = code if reading else code & ~trial
        next_trial = 1 << (BITS - 1) if trial == 0 else trial >> 1
        code = kept | next_trial
        if next_trial == 0:
            return code
        trial = next_trial


def calibrate(corner, vos_shift=0.0, mirror_p=None, mirror_n=None, dac=None, cmp_offset=None,
              ix=0.0):
    """Code found by the search at Y of 2.1 V with the sense-FET at Ix, zero unless given."""
    dac = dac or corner.dac
    cmp_offset = corner.cmp_offset if cmp_offset is None else cmp_offset
    core = core_current(ix, corner, Y_CALIBRATION, vos_shift, mirror_p, mirror_n)
    threshold = comparator_current(cmp_offset)

    def decide(code):
        into_cap = core + dac.current(code) + corner.z_shift + dac.half
        return into_cap > threshold

    return search(decide)


def residual(corner, code, vos_shift=0.0, mirror_p=None, mirror_n=None, dac=None, ix=0.0):
    """Iz in run mode at each Y level after calibration to code, with Ix held at
    the current that the search saw."""
    dac = dac or corner.dac
    return {level: core_current(ix, corner, level, vos_shift, mirror_p, mirror_n) + dac.current(code)
            for level in sorted(corner.laws)}


# ----------------------------------------------------------------------------
# Calibration yield
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spreads:
    """One-sigma mismatch of each block, from fixed-seed block runs."""
    mirror_p:   float            # relative, on the ratio
    mirror_n:   float
    vos:        float            # V
    lsb:        float            # relative, all sinks together
    weights:    tuple            # relative, each bit's sink about the common LSB
    source:     float            # relative
    half:       float            # relative
    cmp_offset: float            # V


def draw_sample(corner, spreads, generator):
    """One mismatch sample of every block about the corner's own values."""
    normal = generator.standard_normal
    mirror_p = replace(corner.mirror_p, gain=1 + spreads.mirror_p * normal())
    mirror_n = replace(corner.mirror_n, gain=1 + spreads.mirror_n * normal())
    vos_shift = spreads.vos * normal()

    scale = 1 + spreads.lsb * normal()
    weights = tuple(weight * scale * (1 + sigma * normal())
                    for weight, sigma in zip(corner.dac.weights, spreads.weights))
    dac = Dac(source=corner.dac.source * scale * (1 + spreads.source * normal()),
              weights=weights,
              half=corner.dac.half * scale * (1 + spreads.half * normal()))
    cmp_offset = corner.cmp_offset + spreads.cmp_offset * normal()
    return vos_shift, mirror_p, mirror_n, dac, cmp_offset


def calibration_yield(corner, spreads, samples=1000, seed=1):
    """Share of samples within the offset limit at every Y, and each worst residual."""
    generator = np.random.default_rng(seed)
    worst = []
    for _ in range(samples):
        vos_shift, mirror_p, mirror_n, dac, cmp_offset = draw_sample(corner, spreads, generator)
        code = calibrate(corner, vos_shift, mirror_p, mirror_n, dac, cmp_offset)
        offsets = residual(corner, code, vos_shift, mirror_p, mirror_n, dac).values()
        worst.append(max(offsets, key=abs))
    worst = np.array(worst)
    return float(np.mean(np.abs(worst) <= OFFSET_LIMIT)), worst


# ----------------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------------

def dc_error(corner, transfers):
    """Largest |Iz model - Iz transistors| and |Ix - Iz transistors| over all Y levels.

    transfers maps a Y level to (ix, iz) arrays of the transistor transfer.
    """
    model_error = null_error = 0.0
    for level, (ix, iz) in transfers.items():
        if level not in corner.laws:
            raise ModelError(f"no op-amp run at Y = {level} V")
        model_error = max(model_error, float(np.max(np.abs(conveyed(ix, corner, level) - iz))))
        null_error = max(null_error, float(np.max(np.abs(ix - iz))))
    return model_error, null_error
