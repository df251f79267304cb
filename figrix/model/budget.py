import math
from dataclasses import dataclass

UI = 500e-12
BOLTZMANN = 1.380649e-23
PI_STEP = UI / 32

# ASSUMED TERMS
COMPARATOR_NOISE = 1.5e-3  # V rms, architecture voltage budget; ngspice transient has no device noise
RANDOM_JITTER = 1.5e-12  # s rms, architecture timing budget: bench clock, interpolator and buffers
PI_NONLINEARITY = 0.03 * UI  # architecture timing budget; pi_phase bench: 5.8 ps INL at tt
DITHER_STEPS_PP = 4  # two steps each side, architecture timing budget (design review R8)
# V rms per comparator: the threshold bench's spread at ss about each comparator's own mean
# (design review, finding E2); the 13.7 mV of all 210 thresholds about one mean would count the
# systematic spread, which the measured thresholds already hold, twice
MISMATCH_SIGMA = 12.6e-3
PARTS = 30  # drawn parts a corner in bench model
PART_SEED = 1  # the same parts at every corner and in every run
OFFSET_PPM = 100.0  # far-end frequency offset the model assumes
CM_WAIT = 581e-6  # s, common-mode step bench at tt: a 0.9 V far-end step through the coupling capacitors
HOLD_CAPACITANCE = 210e-15  # F per side, 10 um x 10 um MIM and its wire in rx_track_hold


@dataclass(frozen=True)
class Term:
    name: str
    value: float
    unit: str
    origin: str  # "measured", "calculated" or "assumed"
    source: str
    in_eye: bool = True


class BudgetError(ValueError):
    pass


def kt_over_c(temperature_c, capacitance=HOLD_CAPACITANCE):
    """Differential rms of the sampled thermal noise, sqrt(2 kT / C)."""
    if not capacitance > 0 or temperature_c < -273.15:
        raise BudgetError("kT/C needs a positive capacitance and a physical temperature")
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance)


def voltage_terms(ctle_noise, temperature_c, pedestal, kickback, threshold_error):
    return [
        Term("CTLE output noise", ctle_noise, "V rms", "measured",
             ".noise of the CTLE with channel, pads and one track-and-hold in track, 1 MHz to 20 GHz"),
        Term("comparator noise", COMPARATOR_NOISE, "V rms", "assumed",
             "architecture voltage budget, because ngspice's transient devices are silent"),
        Term("kT/C", kt_over_c(temperature_c), "V rms", "calculated",
             "sqrt(2kT/C) of the 210 fF hold capacitors at the corner's temperature"),
        Term("pedestal", pedestal, "V", "measured",
             "held value less the sampled CTLE output, with the sample's sign; inside the measured thresholds",
             in_eye=False),
        Term("kickback", kickback, "V", "measured",
             "held value moved while the comparators fire, with the sample's sign; inside the measured thresholds",
             in_eye=False),
        Term("threshold error, systematic", threshold_error, "V", "measured",
             "worst of slice 0's seven thresholds behind its clocked track-and-hold, against (j - 3) x 100 mV"),
        Term("threshold offsets, mismatch", MISMATCH_SIGMA, "V rms", "measured",
             "threshold bench's spread at ss about each comparator's own mean, extracted slice; static "
             f"in a part, so drawn once a comparator and slice for each of {PARTS} parts (fixed seed) "
             "in bench model, not added as noise",
             in_eye=False),
    ]


def timing_terms(dither_steps_pp, dither_origin, skew, duty, phase_deviation):
    skew_spread = max(skew) - min(skew)
    return [
        Term("random jitter", RANDOM_JITTER, "s rms", "assumed",
             "architecture timing budget, because ngspice's transient devices are silent"),
        Term("interpolator quantisation", PI_STEP, "s pp", "calculated", "one step of 32 per UI"),
        Term("loop dither", dither_steps_pp * PI_STEP, "s pp", dither_origin[0], dither_origin[1]),
        Term("interpolator nonlinearity", PI_NONLINEARITY, "s pp", "assumed",
             f"architecture timing budget; largest deviation of the {len(phase_deviation)} measured codes "
             f"from equal steps {1e12 * max(abs(d) for d in phase_deviation):.1f} ps in this run"),
        Term("slice skew", skew_spread, "s pp", "measured", "ck[k] against ck[0] + k UI, mean over the codes"),
        Term("duty-cycle error", abs(duty - 0.5) * 4 * UI, "s", "measured",
             "ck[0] high time against half the period; it reaches the slices as the skew of ck[2]",
             in_eye=False),
        Term("far-end frequency offset", OFFSET_PPM, "ppm", "assumed",
             f"{OFFSET_PPM:g} ppm moves the phase {OFFSET_PPM * 1e-6 * 32 * UI * 1e12:.1f} ps a word, "
             "followed by the loop's integral path", in_eye=False),
    ]


def noise_rms(terms):
    """Root sum of squares of the rms voltage terms carried in the eye."""
    return math.sqrt(sum(term.value ** 2 for term in terms if term.unit == "V rms" and term.in_eye))


def bounded_jitter(terms):
    """Sum of the peak-to-peak timing terms carried in the eye."""
    return sum(term.value for term in terms if term.unit == "s pp" and term.in_eye)


def format_term(term):
    scale = {"V rms": (1e3, "mV rms"), "V": (1e3, "mV"), "s rms": (1e12, "ps rms"),
             "s pp": (1e12, "ps pp"), "s": (1e12, "ps"), "ppm": (1, "ppm")}
    factor, unit = scale[term.unit]
    carried = "" if term.in_eye else ", not added in the bathtub"
    return f"{term.name}: {factor * term.value:.2f} {unit}, {term.origin}{carried} ({term.source})"
