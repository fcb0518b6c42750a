"""Loop coefficients of the ctdsm modulator from its noise transfer function."""

import argparse
import math

import control
import numpy as np
import scipy.signal

from . import measure, passives

CLOCK_HZ = 5.12e6
PERIOD = 1 / CLOCK_HZ
PULSE = 78e-9
START = 6e-9
FULL_SCALE = 1.0
OSR = 128
OUT_OF_BAND_GAIN = 2.0

# The NTF is designed for RC products 1/0.9 of the nominal ones, so that the loop is about 11% more
# aggressive at nominal RC. The slow corner's long RC then still gives a mean SQNR above 84 dB, and
# the fast corner stays stable to -3 dBFS.
DESIGN_RC = 1 / 0.9

# components of the two integrators
RIN = 50e3
C1 = 10e-12
R2 = 200e3
# scale of the quantizer input: y swings about 0.8 V differential at -3 dBFS with fast passives
LOOP_SCALE = 0.15

# RC products of (integ1, integ2) at the slow and fast corners against nominal, from passives.rc_products()
SLOW_RC = (1.2422, 1.2325)
FAST_RC = (0.7916, 0.7981)

# tones at -6 dBFS, in cycles of a 65,536-sample record: primes from 1 to 10 kHz
TONES = (13, 23, 37, 47, 61, 73, 89, 103, 113, 127)


def ntf(gain=OUT_OF_BAND_GAIN):
    """Second-order NTF with both zeros at DC and maximally flat poles, as (numerator, denominator) in z."""
    low, high = 1e-4, 0.99
    for _ in range(80):
        corner = (low + high) / 2
        _, denominator = scipy.signal.butter(2, corner, "high")
        if 4 / abs(np.polyval(denominator, -1)) > gain:
            high = corner
        else:
            low = corner
    return np.array([1.0, -2.0, 1.0]), denominator


def pulse_edges(start=START, width=PULSE, period=PERIOD):
    return start / period, (start + width) / period


def impulse_products(gain=OUT_OF_BAND_GAIN, start=START, width=PULSE, period=PERIOD):
    """(a*b, a*c) of the loop x1' = a(u - v p), w' = b x1, y = w + c x1, in time units of Ts.

    The pulse p has unit area in [alpha, beta] of each period, so l[k] = a b (k - (alpha + beta)/2) + a c for k >= 1.
    """
    _, (one, a1, a0) = ntf(gain)
    alpha, beta = pulse_edges(start, width, period)
    c1 = one + a1 + a0
    c0 = one - a0
    return c1, c0 + c1 * (alpha + beta) / 2


def continuous_filter(a, b, c):
    """L(s) from the DAC to the quantizer input, in time units of Ts (sign: y = -L v)."""
    return control.tf([a * c, a * b], [1, 0, 0])


def discrete_filter(filter_s, start=START, width=PULSE, period=PERIOD):
    """Exact sampled pulse response of L(s) for the rectangular pulse [alpha, beta] of unit area, as L(z)."""
    alpha, beta = pulse_edges(start, width, period)
    state = control.ss(filter_s)
    during = control.c2d(state, beta - alpha, "zoh")
    after = control.c2d(state, 1 - beta, "zoh")
    whole = control.c2d(state, 1.0, "zoh")
    gain = after.A @ during.B / (beta - alpha)
    return control.ss2tf(control.ss(whole.A, gain, state.C, 0, 1))


def loop_ntf(a, b, c, start=START, width=PULSE):
    """NTF = 1 / (1 + L(z)) with the quantizer's gain taken as 1."""
    return control.feedback(control.tf([1], [1], 1), discrete_filter(continuous_filter(a, b, c), start, width))


def components(gain=OUT_OF_BAND_GAIN, rin=RIN, c1=C1, r2=R2, scale=LOOP_SCALE, design_rc=DESIGN_RC):
    """Integrator values for a loop whose quantizer input is scale times the unit-gain design.

    The NTF holds for RC products of design_rc times nominal. C1 keeps the first integrator's swing,
    so C2 and Rz take the whole change.
    """
    ab, ac = impulse_products(gain)
    ab, ac = ab * design_rc ** 2, ac * design_rc
    a = PERIOD / (rin * c1)
    b = scale * ab / a
    c = scale * ac / a
    return {"a": a, "b": b, "c": c, "rin": rin, "c1": c1, "r2": r2, "c2": PERIOD / (b * r2), "rz": c * r2,
            "idac": FULL_SCALE * PERIOD / (2 * rin * PULSE)}


def scaled(values, rc):
    """Loop coefficients with the RC products multiplied by rc, one number or (integ1, integ2).

    Rz/R2 is a ratio, so c stays.
    """
    first, second = (rc, rc) if np.isscalar(rc) else rc
    return values["a"] / first, values["b"] / second, values["c"]


def simulate(values, amplitude, samples=2**16, rc=1.0, cycles=None, start=START, width=PULSE, dc=0.0):
    """Ideal loop, integrated exactly over each period, with a sine held over each period. Returns (v, x1, y)."""
    a, b, c = scaled(values, rc)
    alpha, beta = pulse_edges(start, width)
    height = 1 / (beta - alpha)
    cycles = cycles or max(1, round(samples / (2 * OSR) / 3))
    x1 = w = 0.0
    bits, first, second = np.empty(samples), np.empty(samples), np.empty(samples)
    for n in range(samples):
        y = w + c * x1
        bits[n] = 1.0 if y >= 0 else -1.0
        first[n], second[n] = x1, y
        u = dc + amplitude * math.sin(2 * math.pi * cycles * (n + 0.5) / samples)
        for span, slope in ((alpha, u), (beta - alpha, u - height * bits[n]), (1 - beta, u)):
            w += b * (x1 * span + a * slope * span * span / 2)
            x1 += a * slope * span
    return bits, first, second


def sweep(values, rc, amplitude, tones, samples):
    """SQNR and the integrators' peaks of the ideal loop for each tone, at one RC end."""
    results = []
    for cycles in tones:
        bits, first, second = simulate(values, amplitude, samples, rc, cycles)
        results.append((cycles, measure.sndr(bits, OSR, cycles), np.max(np.abs(first)), np.max(np.abs(second))))
    return results


def main():
    parser = argparse.ArgumentParser(description="Print the loop's coefficients and its ideal SQNR at both RC ends.")
    parser.add_argument("--samples", type=int, default=2**16)
    parser.add_argument("--no-kit", action="store_true", help="use the stored RC ends instead of measuring them")
    args = parser.parse_args()

    # measure the RC ends from the kit
    ends = {"slow": SLOW_RC, "fast": FAST_RC}
    if not args.no_kit:
        print("measuring Rin*C1 and R2*C2 at the slow and fast corners with ngspice", flush=True)
        products = passives.rc_products(("slow", "fast"))
        ends = {corner: (found["int1"], found["int2"]) for corner, found in products.items()}
    for corner, (first, second) in ends.items():
        print(f"rc_{corner}: integ1 x{first:.4f}, integ2 x{second:.4f} of nominal")

    values = components()
    numerator, denominator = ntf()
    print(f"NTF denominator = {denominator[0]:.6f} {denominator[1]:+.6f} z^-1 {denominator[2]:+.6f} z^-2, "
          f"at RC x{DESIGN_RC:.3f} of nominal")
    for key, unit, scale in (("rin", "kOhm", 1e-3), ("c1", "pF", 1e12), ("r2", "kOhm", 1e-3), ("c2", "pF", 1e12),
                             ("rz", "kOhm", 1e-3), ("idac", "uA", 1e6)):
        print(f"{key} = {values[key] * scale:.4f} {unit}")
    print(f"a = {values['a']:.5f}, b = {values['b']:.5f}, c = {values['c']:.5f}")

    # NTF, SQNR over the tones, and the swing at both ends
    tones = [round(cycles * args.samples / 2**16) for cycles in TONES]
    unit = components(scale=1.0)
    for corner, rc in ends.items():
        response = loop_ntf(*scaled(unit, rc))
        poles = np.abs(control.poles(response))
        print(f"{corner}: NTF out-of-band gain = {abs(control.evalfr(response, -1)):.3f}, largest pole = {poles.max():.3f}")
        print(f"{corner}: running the ideal loop at -6 dBFS, {len(tones)} tones", flush=True)
        results = sweep(values, rc, 0.5, tones, args.samples)
        for cycles, sqnr, first, second in results:
            print(f"{corner}: tone {cycles * CLOCK_HZ / args.samples / 1e3:5.2f} kHz, sqnr_db = {sqnr:.2f}, "
                  f"x1_peak = {first:.3f} V, y_peak = {second:.3f} V")
        sqnrs = [sqnr for _, sqnr, _, _ in results]
        worst = min(results, key=lambda result: result[1])
        print(f"{corner}: mean_sqnr_db = {np.mean(sqnrs):.2f}, worst tone {worst[0] * CLOCK_HZ / args.samples / 1e3:.2f} kHz "
              f"at {worst[1]:.2f} dB")
    print("fast: running the ideal loop at -3 dBFS", flush=True)
    loud = sweep(values, ends["fast"], 0.707, tones[1::4], args.samples)
    print(f"fast: -3 dBFS mean_sqnr_db = {np.mean([sqnr for _, sqnr, _, _ in loud]):.2f}, "
          f"x1_peak = {max(first for _, _, first, _ in loud):.3f} V, y_peak = {max(second for *_, second in loud):.3f} V")


if __name__ == "__main__":
    main()
