import numpy as np


ELECTRONS_PER_PC = 6.241509e6
GAIN_V_PER_PC = 0.18
FULL_SCALE_PC = 4.0
RANGE_CODES = (0, 1, 2)

# sampling instants, after the rising CLK edge
ADC_HOLD_READ = 2e-9
RANGE_READ = 0.5e-9


class MeasureError(ValueError):
    pass


def full_scale_pc(code):
    return FULL_SCALE_PC / 3 ** (2 - code)


def charge_pc(pedestal, sample, code, gain=GAIN_V_PER_PC):
    """charge = (pedestal - OUT) * 3^RANGE / (9 * gain)"""
    if code not in RANGE_CODES:
        raise MeasureError(f"range code {code} has no gain")
    return (pedestal - sample) * 3 ** code / (9 * gain)


def crossings(time, values, threshold, rising=True):
    values = np.asarray(values) - threshold
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(waves, name="v(clk)"):
    clock = waves[name]
    swing = clock.max() - clock.min()
    if swing < 0.5:
        raise MeasureError(f"{name} does not toggle")
    edges = crossings(waves.scale, clock, clock.min() + swing / 2)
    if len(edges) < 4:
        raise MeasureError("fewer than four clock edges")
    return edges


def logic_level(values, vdd):
    return np.asarray(values) > vdd / 2


def range_code(bit1, bit0):
    return 2 * np.asarray(bit1, dtype=int) + np.asarray(bit0, dtype=int)


def find_pulses(time, current, fraction=0.01):
    """Start time and charge (pC) of each injected current pulse."""
    current = np.abs(np.asarray(current))
    peak = current.max()
    if peak <= 0:
        raise MeasureError("no charge was injected")
    active = current > fraction * peak
    edges = np.diff(active.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0] + 1)
    if active[0]:
        raise MeasureError("a pulse is under way at the start of the run")
    if len(stops) < len(starts):
        raise MeasureError("a pulse is under way at the end of the run")

    pulses = []
    for start, stop in zip(starts, stops):
        low = max(start - 1, 0)
        high = min(stop + 1, len(time))
        charge = np.trapezoid(current[low:high], time[low:high]) * 1e12
        pulses.append((time[start], charge))
    return pulses


class AdcWords:
    """What the ADC takes at each rising edge: OUT held on its 2 pF and RANGE.

    Word k was sampled by the channel at edge k-1, one period of latency.
    """

    def __init__(self, waves, vdd, out="v(adc)", bits=("v(range1)", "v(range0)")):
        edges = clock_edges(waves)
        edges = edges[(edges + ADC_HOLD_READ <= waves.scale[-1])]
        self.taken = edges[1:]
        self.sampled = edges[:-1]
        self.value = waves.at(out, self.taken + ADC_HOLD_READ)
        high = [logic_level(waves.at(bit, self.taken + RANGE_READ), vdd) for bit in bits]
        self.code = range_code(*high)

    def __len__(self):
        return len(self.taken)

    def keep(self, mask):
        """Drops the words where mask is false."""
        for name in ("taken", "sampled", "value", "code"):
            setattr(self, name, getattr(self, name)[mask])
        return self


def pedestals(words, forced, forced_code, settle_words=4):
    """Median OUT of each RANGE code while FORCE holds it, with no charge."""
    result = {}
    stable = 0
    for index in range(len(words)):
        if index and (forced[index] != forced[index - 1] or forced_code[index] != forced_code[index - 1]):
            stable = 0
        stable += 1
        if forced[index] and stable > settle_words and words.code[index] == forced_code[index]:
            result.setdefault(int(forced_code[index]), []).append(words.value[index])
    missing = [code for code in RANGE_CODES if code not in result]
    if missing:
        raise MeasureError(f"no forced pedestal for range codes {missing}")
    return {code: float(np.median(values)) for code, values in result.items()}


def pulse_charges(words, pedestal, pulses, window=250e-9, gain=GAIN_V_PER_PC):
    """Charge from the peak sample of each pulse, with the pedestal of its RANGE code."""
    measured = []
    for start, _ in pulses:
        inside = [index for index in range(len(words))
                  if start <= words.sampled[index] <= start + window and words.code[index] in RANGE_CODES]
        if not inside:
            raise MeasureError(f"no sample after the pulse at {start * 1e9:.1f} ns")
        measured.append(max(charge_pc(pedestal[words.code[index]], words.value[index], int(words.code[index]), gain)
                            for index in inside))
    return measured


def charge_error_pct(measured, injected):
    if len(measured) != len(injected) or not injected:
        raise MeasureError("measured and injected charges do not pair")
    errors = [abs(m / q - 1) * 100 for m, q in zip(measured, injected)]
    return max(errors)


def range_errors(words, pedestal, reference, reference_base, automatic, gain=GAIN_V_PER_PC,
                 tolerance=0.03, swing=(0.35, 1.25)):
    """Samples with a wrong range code or an output beyond its range.

    reference is the range-1 filter output at each sampling instant, which no clamp touches;
    reference_base is its quiet level, so tails of earlier charges count on both sides.
    Every automatic sample is checked.
    """
    count = 0
    for index in np.nonzero(automatic)[0]:
        code = int(words.code[index])
        if code not in RANGE_CODES:
            count += 1
            continue
        value = words.value[index]
        true_charge = (reference_base[index] - reference[index]) / gain
        scale = full_scale_pc(code)
        beyond = true_charge > scale or not swing[0] <= value <= swing[1]
        wrong = abs(charge_pc(pedestal[code], value, code, gain) - true_charge) > tolerance * scale
        if beyond or wrong:
            count += 1
    return count


def average_power_mw(time, vdd, current, start, stop):
    if stop <= start:
        raise MeasureError("empty power window")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few points in the power window")
    power = np.abs(np.asarray(vdd)[inside] * np.asarray(current)[inside])
    return np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3


def inl_residuals_pct(charges, peaks, full_scale=FULL_SCALE_PC):
    """Distance of each point from the least-squares line, in % of the fitted full-scale swing."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if len(charges) < 3 or len(charges) != len(peaks):
        raise MeasureError("INL needs at least three paired points")
    slope, offset = np.polyfit(charges, peaks, 1)
    if slope <= 0:
        raise MeasureError("output does not grow with charge")
    return (peaks - (slope * charges + offset)) / (slope * full_scale) * 100


def inl_pct(charges, peaks, full_scale=FULL_SCALE_PC):
    """Worst distance from the least-squares line, in % of the fitted full-scale swing."""
    return float(np.max(np.abs(inl_residuals_pct(charges, peaks, full_scale))))


def pk_spread_pct(grid, traces, pulse_starts, period=25e-9, window=250e-9):
    """Worst (max - min)/mean of Pk-1/Pk over the ranges, across pulses.

    traces maps a range name to its samples on grid; the first is range 9, whose
    largest deviation fixes Pk and Pk-1 for every range.
    """
    names = list(traces)
    if len(names) < 2:
        raise MeasureError("spread needs two ranges or more")
    grid = np.asarray(grid)
    worst = 0.0
    for start in pulse_starts:
        before = np.nonzero(grid < start)[0]
        after = np.nonzero((grid >= start) & (grid <= start + window))[0]
        if len(before) == 0 or len(after) < 3:
            raise MeasureError(f"pulse at {start * 1e9:.1f} ns lacks samples")
        pedestal_index = before[-1]
        lead = traces[names[0]]
        deviation = np.abs(lead[after] - lead[pedestal_index])
        peak = after[int(np.argmax(deviation))]
        previous = peak - 1
        if previous <= pedestal_index or abs(grid[peak] - grid[previous] - period) > period / 100:
            raise MeasureError(f"pulse at {start * 1e9:.1f} ns peaks on its first sample")
        ratios = []
        for name in names:
            trace = traces[name]
            height = trace[peak] - trace[pedestal_index]
            if height == 0:
                raise MeasureError(f"range {name} does not respond")
            ratios.append((trace[previous] - trace[pedestal_index]) / height)
        ratios = np.array(ratios)
        worst = max(worst, (ratios.max() - ratios.min()) / ratios.mean() * 100)
    return float(worst)


def spread(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two finite values or more")
    return float(values.max() - values.min())


def sampled_kt_c_volts(capacitance, celsius):
    return float(np.sqrt(1.380649e-23 * (celsius + 273.15) / capacitance))


def electrons_from_volts(volts, gain=GAIN_V_PER_PC, range_gain=9):
    return volts / (range_gain * gain) * ELECTRONS_PER_PC


def enc_electrons(noise_volts, gain_v_per_pc):
    """Quadrature sum of rms noise voltages at OUT9, over the peak gain there."""
    noise = np.asarray(noise_volts, dtype=float)
    if gain_v_per_pc <= 0 or np.any(noise < 0) or not np.all(np.isfinite(noise)):
        raise MeasureError("ENC needs a positive gain and real noise")
    return float(np.sqrt(np.sum(noise ** 2)) / gain_v_per_pc * ELECTRONS_PER_PC)


def aggressor_difference_e(loud, quiet, start, gain=GAIN_V_PER_PC):
    """Sampling instants after start, and each range-9 word of the aggressed channel less its twin's, in electrons.

    Both channels share clock, controls and start-up, so their common drift cancels.
    """
    if len(loud) != len(quiet) or np.any(np.abs(loud.sampled - quiet.sampled) > 1e-12):
        raise MeasureError("loud and quiet words do not pair")
    after = loud.sampled > start
    if after.sum() < 4:
        raise MeasureError("aggressor needs four words after its start")
    if np.any(loud.code[after] != 0) or np.any(quiet.code[after] != 0):
        raise MeasureError("aggressor run left range 9")
    return loud.sampled[after], electrons_from_volts(loud.value[after] - quiet.value[after], gain)


def aggressor_error_e(loud, quiet, start, gain=GAIN_V_PER_PC):
    """Peak difference between the range-9 words of the channel on the aggressed supply and its quiet twin."""
    _, difference = aggressor_difference_e(loud, quiet, start, gain)
    return float(np.max(np.abs(difference)))


def two_pole_pulse(time, tau):
    """Impulse response of two equal real poles, scaled to a peak of 1 at t = tau."""
    if tau <= 0:
        raise MeasureError("a pole time constant must be positive")
    time = np.asarray(time, dtype=float)
    return np.where(time > 0, time / tau * np.exp(1 - time / tau), 0.0)


def normalised_pulse(time, trace, start, window=450e-9, settle=1e-9):
    """Deviation from the level just before start, over its largest deviation, so a falling pulse reads positive."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if start - settle < time[0] or start + window > time[-1]:
        raise MeasureError("pulse window lies outside the run")
    base = np.interp(start - settle, time, trace)
    inside = (time >= start) & (time <= start + window)
    deviation = trace[inside] - base
    peak = deviation[np.argmax(np.abs(deviation))]
    if peak == 0:
        raise MeasureError("no pulse after the start")
    return time[inside] - start, deviation / peak


# noise sources inside one device, which its own total already holds
DEVICE_SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def block_noise(totals, split=("xfront", "xgain")):
    """Integrated output noise of each block, from the per-device totals of an ngspice noise2 plot.

    A block is the top instance of a device's path (xbias), or its first two instances under
    a top instance named in split (xfront.xpreamp, xgain.xs9). The blocks must add up, in
    quadrature, to onoise_total.
    """
    if "onoise_total" not in totals:
        raise MeasureError("no onoise_total in the noise plot")
    blocks = {}
    for name, value in totals.items():
        if name.startswith("onoise_total_r."):
            path = name[len("onoise_total_r."):]
            if path.endswith("_thermal") or path.endswith("_1overf"):
                continue
        elif name.startswith("onoise_total."):
            path = name[len("onoise_total."):]
            if path.split(".")[-1] in DEVICE_SOURCES:
                continue
        else:
            continue
        instances = [part for part in path.split(".") if part.startswith("x")]
        if not instances:
            raise MeasureError(f"noise source {name} lies in no block")
        key = ".".join(instances[:2] if instances[0] in split else instances[:1])
        blocks[key] = blocks.get(key, 0.0) + value ** 2
    total = totals["onoise_total"]
    if not blocks or total <= 0 or abs(sum(blocks.values()) / total ** 2 - 1) > 0.02:
        raise MeasureError("block noise does not add up to the total")
    return {key: float(np.sqrt(value)) for key, value in blocks.items()}


def bank_offsets(words):
    """Difference between the two banks' mean OUT for each RANGE code.

    A word counts once the two words before it carry the same code, because the first sample of each
    bank after a range change still carries that bank's previous range.
    """
    result = {}
    for code in RANGE_CODES:
        banks = ([], [])
        for index in range(2, len(words)):
            if np.all(words.code[index - 2:index + 1] == code):
                banks[index % 2].append(words.value[index])
        if not banks[0] or not banks[1]:
            raise MeasureError(f"range code {code} lacks a word in one bank")
        result[code] = float(abs(np.mean(banks[0]) - np.mean(banks[1])))
    return result
