"""Measurements behind the chronosettle benches: settling, loop gain, noise, residue and codes."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
THRESHOLD_STEPS = (-5, -3, -1, 1, 3, 5)


class MeasureError(Exception):
    pass


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: empty or not finite")
    return array


# settling: last time the trace lies outside final +- band after start
def settle_time(time, value, start, band, final=None):
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.shape != value.shape or time.size < 3:
        raise MeasureError("settle: time and value must be equal-length traces")
    if np.any(np.diff(time) < 0):
        raise MeasureError("settle: time is not monotonic")
    if band <= 0:
        raise MeasureError("settle: band must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError("settle: start lies outside the trace")
    if final is None:
        final = value[-1]
    after = time >= start
    t, v = time[after], value[after]
    outside = np.abs(v - final) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t) - 1:
        raise MeasureError("settle: the trace never enters the band")
    # interpolate the entry into the band between the last outside and the next inside sample
    error0 = abs(v[last] - final) - band
    error1 = abs(v[last + 1] - final) - band
    fraction = error0 / (error0 - error1) if error0 != error1 else 0.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


# Middlebrook's combination of Tian's two injections
def loop_gain(voltage_ratio, current_ratio):
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, gain):
    frequency = _finite(frequency, "frequency")
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape or frequency.size < 3:
        raise MeasureError("phase margin: frequency and gain must be equal-length sweeps")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("phase margin: loop gain not finite")
    if magnitude[0] <= 1.0:
        raise MeasureError("phase margin: loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("phase margin: loop gain never falls to one")
    index = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # negative feedback: the low-frequency phase is near 0, not near 180
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 45.0:
        raise MeasureError("phase margin: low-frequency loop phase is not near 0 (positive feedback or a swapped sign)")
    log_f = np.log10(frequency[index - 1 : index + 1])
    log_m = np.log10(magnitude[index - 1 : index + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    crossing = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + phase_at), float(crossing)


def input_noise_uvrms(output_noise_v2, temperature_c, cs_total_f, gain=4.0):
    if output_noise_v2 < 0 or cs_total_f <= 0 or not math.isfinite(output_noise_v2):
        raise MeasureError("noise: output noise must be non-negative and Cs,tot positive")
    temperature_k = temperature_c + 273.15
    sampling = 2.0 * BOLTZMANN * temperature_k / cs_total_f
    return 1e6 * math.sqrt(sampling + output_noise_v2 / gain**2)


def ideal_code(vin, vref):
    return sum(1 for step in THRESHOLD_STEPS if vin > step * vref / 8.0)


def code_error(vin, vref, code, margin=0.060):
    expected = ideal_code(vin, vref)
    miss = abs(code - expected)
    if miss == 0:
        return False
    if miss > 1:
        return True
    # one code off is redundancy's to absorb only near the threshold between the two
    threshold = THRESHOLD_STEPS[min(code, expected)] * vref / 8.0
    return abs(vin - threshold) > margin


def residue_error(vin, vref, code, residue):
    return residue - (4.0 * vin - (code - 3) * vref)


def conversion_figures(records):
    if not records:
        raise MeasureError("conversion: no judged conversions")
    errors = 0
    worst = 0.0
    for record in records:
        vin, vref, code, residue = record
        if not (0 <= code <= 6) or int(code) != code:
            raise MeasureError(f"conversion: code {code} out of range")
        errors += code_error(vin, vref, int(code))
        worst = max(worst, abs(residue_error(vin, vref, int(code), residue)))
    return errors, worst * 1e3


# ramp and reference checks: the same conversions run twice, compared record by record
def paired(first, second, name):
    if not first or len(first) != len(second):
        raise MeasureError(f"{name}: the two runs gave {len(first)} and {len(second)} conversions")
    for a, b in zip(first, second):
        if abs(a[0] - b[0]) > 5e-3:
            raise MeasureError(f"{name}: inputs {a[0]:+.4f} and {b[0]:+.4f} V do not pair up")
    return zip(first, second)


def tolerance_shift(normal, tight):
    return max(abs(a[3] - b[3]) for a, b in paired(normal, tight, "tolerance shift"))


def reference_shift(ten, stiff):
    return max(abs(residue_error(*a) - residue_error(*b)) for a, b in paired(ten, stiff, "reference shift"))


def worst_deviation(values, level):
    values = _finite(values, "levels")
    return float(np.max(np.abs(values - level)))


def chord_error_pct(vin_low, residue_low, vin_high, residue_high, gain=4.0):
    if vin_high == vin_low:
        raise MeasureError("gain: chord ends coincide")
    return 100.0 * abs((residue_high - residue_low) / (vin_high - vin_low) / gain - 1.0)


def step_error_pct(residue_lower_code, residue_upper_code, vref):
    if vref <= 0:
        raise MeasureError("gain: Vref must be positive")
    return 100.0 * abs((residue_lower_code - residue_upper_code) / vref - 1.0)


# start-up: the first judged instant from which every later one holds
def first_lasting(times, good):
    times = _finite(times, "times")
    good = [bool(value) for value in good]
    if len(good) != times.size or not good:
        raise MeasureError("start-up: times and verdicts differ in length")
    if not good[-1]:
        raise MeasureError("start-up: the last judged instant still fails; the circuit did not start")
    index = len(good)
    while index > 0 and good[index - 1]:
        index -= 1
    return float(times[index])


# tone analysis by correlation over whole periods of the fundamental
def _tone(time, value, frequency, harmonic):
    omega = 2.0 * math.pi * frequency * harmonic
    return complex(np.mean(value * np.sin(omega * time)), np.mean(value * np.cos(omega * time)))


def _whole_periods(time, value, frequency):
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.shape != value.shape or time.size < 16:
        raise MeasureError("tone: time and value must be equal-length, evenly sampled traces")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise MeasureError("tone: samples must be evenly spaced (linearize first)")
    periods = (time[-1] - time[0] + step[0]) * frequency
    if periods < 0.99 or abs(periods - round(periods)) > 0.01:
        raise MeasureError(f"tone: the trace holds {periods:.3f} periods, not a whole number")
    return time, value


def harmonic_rejection_db(time, value, frequency, harmonic=3):
    time, value = _whole_periods(time, value, frequency)
    fundamental = abs(_tone(time, value, frequency, 1))
    if fundamental == 0:
        raise MeasureError("tone: no fundamental")
    distortion = abs(_tone(time, value, frequency, harmonic))
    return float(-20.0 * math.log10(max(distortion, 1e-300) / fundamental))


def tone_lag(time, source, response, frequency):
    time, source = _whole_periods(time, source, frequency)
    _, response = _whole_periods(time, response, frequency)
    phase = np.angle(_tone(time, source, frequency, 1)) - np.angle(_tone(time, response, frequency, 1))
    phase = (phase + math.pi) % (2.0 * math.pi) - math.pi
    # sin(w(t - d)) correlates to an angle of -w d, so the difference is w d
    return float(phase / (2.0 * math.pi * frequency))


def back_end(codes, residues, vref, bits=8):
    """Input estimates from the stage's codes and an ideal mid-rise back end on its residues.

    The back end spans the stage's full scale, +-vref, in 2**bits steps. Codes run 0 to 6 (D = code - 3).
    """
    codes = np.asarray(codes)
    residues = _finite(residues, "residues")
    if codes.shape != residues.shape or codes.size == 0:
        raise MeasureError("back end: codes and residues must be equal-length records")
    if np.any((codes < 0) | (codes > 6)) or np.any(codes != np.round(codes)):
        raise MeasureError("back end: a code lies outside 0 to 6")
    step = 2 * vref / 2**bits
    levels = np.clip(np.floor(residues / step), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1)
    return ((codes - 3) * vref + (levels + 0.5) * step) / 4


def coherent_spectrum(samples, cycles, harmonics=9):
    """SNDR, SFDR and THD in dB of a coherent record whose tone sits in bin `cycles`, with no window.

    THD is the power of harmonics 2 to `harmonics`, folded into the first Nyquist zone, against the tone.
    """
    values = _finite(samples, "samples")
    count = values.size
    if count < 64:
        raise MeasureError("spectrum: fewer than 64 samples")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1 or cycles != int(cycles):
        raise MeasureError(f"spectrum: {cycles} cycles in {count} samples is not a coherent record")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power = power[1:]
    tone = power[cycles - 1]
    if tone <= 0 or tone < power.max():
        raise MeasureError("spectrum: the tone is not the largest line")
    rest = power.sum() - tone
    spur = np.delete(power, cycles - 1).max()
    bins = set()
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % count
        folded = min(folded, count - folded)
        if folded:
            bins.add(folded)
    harmonic = sum(power[index - 1] for index in bins)
    return (
        10 * math.log10(tone / rest),
        10 * math.log10(tone / spur),
        10 * math.log10(max(harmonic, 1e-300) / tone),
    )
