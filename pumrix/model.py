import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
PERIOD = 25e-9
GAIN_V_PER_PC = 0.18
FULL_SCALE_PC = 4.0
RANGE_GAINS = (9, 3, 1)
RANGE_THRESHOLD_V = 1.15 - 0.47


@dataclass
class Parameters:
    """Block figures at one corner, each from a block run."""

    preamp_numerator: list            # H_pre(s) = sum a_k s^k / sum b_k s^k, in V/A at PRE
    preamp_denominator: list
    stage_numerator: list             # H_9(s), PRE to OUT9 through the filter, sign taken out
    stage_denominator: list
    detector_capacitance_f: float
    series_noise_v_per_rthz: float    # white voltage noise at IN
    parallel_noise_a_per_rthz: float  # white current noise at IN
    stage_noise_v_per_rthz: float     # range-9 stage, referred to PRE
    hold_capacitance_f: float
    buffer_noise_v: float             # rms at OUT, sampled
    supply_gain: float                # |OUT9 / VDD| at the aggressor frequency
    temperature_c: float
    charge_width_s: float = 1e-9

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))


def polynomial_transfer(numerator, denominator, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.polyval(list(reversed(numerator)), s) / np.polyval(list(reversed(denominator)), s)


def fit_rational(frequency, response, numerator_order, denominator_order, iterations=8):
    """Sanathanan-Koerner fit of H(s) = N(s)/D(s), D(0) = 1, to complex data."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    scale = 2 * np.pi * frequency[-1]
    x = 2j * np.pi * frequency / scale
    weight = np.ones(len(frequency))
    for _ in range(iterations):
        columns = [x ** k for k in range(numerator_order + 1)]
        columns += [-response * x ** k for k in range(1, denominator_order + 1)]
        matrix = np.stack(columns, axis=1) / weight[:, None]
        target = response / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:numerator_order + 1]
        denominator = np.concatenate([[1.0], solution[numerator_order + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], x))
    return ([float(c / scale ** k) for k, c in enumerate(numerator)],
            [float(c / scale ** k) for k, c in enumerate(denominator)])


def state_space(numerator, denominator):
    """Controllable form of (a0 + a1 s + ...) / (b0 + b1 s + ... + bn s^n), strictly proper."""
    b = np.asarray(denominator, dtype=float)
    order = len(b) - 1
    if order < 1 or b[-1] == 0:
        raise ValueError("denominator needs a leading s^n term")
    if len(numerator) > order:
        raise ValueError("transfer must be strictly proper")
    a = np.zeros((order, order))
    a[:-1, 1:] = np.eye(order - 1)
    a[-1, :] = -b[:-1] / b[-1]
    input_vector = np.zeros(order)
    input_vector[-1] = 1.0
    output_vector = np.zeros(order)
    output_vector[:len(numerator)] = np.asarray(numerator, dtype=float) / b[-1]
    return a, input_vector, output_vector


def matrix_exponential(matrix):
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def cascade_response(sections, drive, step):
    """Output of (numerator, denominator) sections in cascade for a drive held over each step.

    Time is counted in steps inside, because the s^k coefficients span some 30 decades
    in seconds and the matrix exponential loses them.
    """
    signal = np.asarray(drive, dtype=float)
    for numerator, denominator in sections:
        if len(denominator) == 1:
            signal = signal * numerator[0] / denominator[0]
            continue
        a, b, c = state_space([value / step ** power for power, value in enumerate(numerator)],
                              [value / step ** power for power, value in enumerate(denominator)])
        order = len(a)
        augmented = np.zeros((order + 1, order + 1))
        augmented[:order, :order] = a
        augmented[:order, order] = b
        exponential = matrix_exponential(augmented)
        transition, gain = exponential[:order, :order], exponential[:order, order]
        state = np.zeros(order)
        output = np.empty_like(signal)
        for index, value in enumerate(signal):
            output[index] = c @ state
            state = transition @ state + gain * value
        signal = output
    return signal


def pulse_at_out9(parameters, charge_c, duration=400e-9, step=50e-12):
    """OUT9 deviation from its baseline (positive for a falling output) after a charge at t = 0."""
    time = np.arange(0, duration, step)

    # mean current over each step, so a charge narrower than a step keeps its size
    width = parameters.charge_width_s
    overlap = np.clip(np.minimum(time + step, width) - time, 0, None)
    drive = charge_c / width * overlap / step
    output = cascade_response(chain(parameters), drive, step)
    return time, output


def chain(parameters):
    return [(parameters.preamp_numerator, parameters.preamp_denominator),
            (parameters.stage_numerator, parameters.stage_denominator)]


def sampled_peak(parameters, charge_c, phase):
    """Largest OUT9 sample on the grid t = phase + k * 25 ns."""
    time, output = pulse_at_out9(parameters, charge_c)
    instants = np.arange(phase, time[-1], PERIOD)
    return float(np.max(np.abs(np.interp(instants, time, output))))


def shot_noise_a_per_rthz(current):
    return math.sqrt(2 * ELECTRON * current)


def peak_volts_per_pc(parameters):
    time, output = pulse_at_out9(parameters, 1e-12)
    return float(np.max(np.abs(output)))


def noise_band():
    return np.logspace(3, 10, 1401)


def enc_terms(parameters):
    """Series, parallel, stage and back-end ENC at range 9, in electrons rms."""
    frequency = noise_band()
    stage = np.abs(polynomial_transfer(parameters.stage_numerator, parameters.stage_denominator, frequency))
    trans = np.abs(polynomial_transfer(parameters.preamp_numerator, parameters.preamp_denominator,
                                       frequency)) * stage
    omega = 2 * np.pi * frequency

    series = (parameters.series_noise_v_per_rthz * omega * parameters.detector_capacitance_f * trans) ** 2
    parallel = (parameters.parallel_noise_a_per_rthz * trans) ** 2
    stage_noise = (parameters.stage_noise_v_per_rthz * stage) ** 2
    kelvin = parameters.temperature_c + 273.15
    back_end = BOLTZMANN * kelvin / parameters.hold_capacitance_f + parameters.buffer_noise_v ** 2

    volts_per_electron = peak_volts_per_pc(parameters) * ELECTRON * 1e12
    terms = {
        "series": math.sqrt(np.trapezoid(series, frequency)),
        "parallel": math.sqrt(np.trapezoid(parallel, frequency)),
        "stage": math.sqrt(np.trapezoid(stage_noise, frequency)),
        "back_end": math.sqrt(back_end),
    }
    return {name: value / volts_per_electron for name, value in terms.items()}


def enc_electrons(parameters):
    return math.sqrt(sum(value ** 2 for value in enc_terms(parameters).values()))


def conversion_error_pct(peak_range9_v, charge_c):
    """Range-9 sampled peak per charge against the conversion formula's 9 x 0.18 V/pC."""
    if not charge_c > 0 or not math.isfinite(peak_range9_v):
        raise ValueError("conversion gain needs a positive charge and a finite peak")
    gain_range1 = peak_range9_v / (charge_c * 1e12) / 9
    return (gain_range1 / GAIN_V_PER_PC - 1) * 100


def gain_error_pct(parameters, phase):
    """Range-1 conversion gain at the sampled peak against 0.18 V/pC."""
    return conversion_error_pct(sampled_peak(parameters, 1e-12, phase), 1e-12)


def supply_error_electrons(parameters, amplitude=10e-3):
    volts_per_electron = peak_volts_per_pc(parameters) * ELECTRON * 1e12
    return amplitude * parameters.supply_gain / volts_per_electron


def choose_range(peak_range9_volts):
    """Highest gain whose peak stays below the comparator threshold."""
    for code, gain in enumerate(RANGE_GAINS):
        if peak_range9_volts * gain / 9 < RANGE_THRESHOLD_V:
            return code
    return len(RANGE_GAINS) - 1


def report(parameters, charge_c, phase=0.0):
    peak9 = sampled_peak(parameters, charge_c, phase)
    code = choose_range(peak9)
    gain = RANGE_GAINS[code]
    lines = [
        f"charge_pc = {charge_c * 1e12:.4g}",
        f"range = {code}",
        f"peak_sample_v = {peak9 * gain / 9:.5g}",
        f"gain_error_pct = {gain_error_pct(parameters, phase):.4g}",
    ]
    for name, value in enc_terms(parameters).items():
        lines.append(f"enc_{name}_e = {value:.4g}")
    lines.append(f"enc_e = {enc_electrons(parameters):.4g}")
    lines.append(f"supply_error_e = {supply_error_electrons(parameters):.4g}")
    return lines


def charge_value(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    text = text.strip().lower().rstrip("c")
    if text and text[-1] in units:
        return float(text[:-1]) * units[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pumrix.model")
    parser.add_argument("--charge", default="0.5p", help="charge, e.g. 0.5p")
    parser.add_argument("--phase", type=float, default=0.0, help="first sampling instant after the charge, s")
    parser.add_argument("--parameters", required=True, help="parameters.json from the model bench")
    arguments = parser.parse_args(argv)
    try:
        parameters = Parameters.load(arguments.parameters)
        charge = charge_value(arguments.charge)
    except (OSError, ValueError, TypeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not 0 < charge <= FULL_SCALE_PC * 1e-12:
        print("model: charge must lie in (0, 4 pC]", file=sys.stderr)
        return 1
    print("\n".join(report(parameters, charge, arguments.phase)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
