"""Small-signal model of the channel at one corner, from its blocks' figures."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
BANDS = ("monitoring", "diagnostic")


@dataclass
class Blocks:
    """One corner's block figures: capacitors in F, conductance in S, the OTA's gains on a grid in Hz."""

    cin: float
    cf: float
    cp: float
    g_pr: float
    frequency: np.ndarray
    ota_gain: np.ndarray
    rs: float = 100e3

    def ota(self, f):
        """A(f) interpolated as log magnitude and phase in log frequency, held at its end values
        outside the grid."""
        log_f = np.log10(self.frequency)
        at = np.log10(np.atleast_1d(f))
        magnitude = np.exp(np.interp(at, log_f, np.log(np.abs(self.ota_gain))))
        phase = np.interp(at, log_f, np.unwrap(np.angle(self.ota_gain)))
        values = magnitude * np.exp(1j * phase)
        return values if np.ndim(f) else values[0]


@dataclass
class Element:
    """The feedback element in one band: its small-signal conductance (S) and its DC sweep, the
    current from the OTA input side a to the output side b (A) against v(a) - v(b) (V)."""

    conductance: float
    across: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.across = np.asarray(self.across, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        if self.across.shape != self.current.shape or self.across.size < 2:
            raise ValueError("the element's sweep needs as many currents as voltages, and two at least")
        if np.any(np.diff(self.across) <= 0):
            raise ValueError("the element's sweep must rise in voltage")

    def __call__(self, v):
        """I(v), interpolated in the sweep."""
        v = np.asarray(v, dtype=float)
        if v.min() < self.across[0] or v.max() > self.across[-1]:
            raise ValueError(f"{v.min():.3f} to {v.max():.3f} V across the element leaves its sweep "
                             f"({self.across[0]:.3f} to {self.across[-1]:.3f} V)")
        return np.interp(v, self.across, self.current)


def in_band(blocks, element):
    """The blocks with the element's conductance across Cf."""
    return replace(blocks, g_pr=element.conductance)


def omega(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


def input_impedance(f, blocks, rs=None):
    """Electrode resistance in series with Cin."""
    return (blocks.rs if rs is None else rs) + 1 / (1j * omega(f) * blocks.cin)


def input_admittance(f, blocks):
    """1 / Zin, which is zero at DC."""
    jwc = 1j * omega(f) * blocks.cin
    return jwc / (1 + jwc * blocks.rs)


def feedback_admittance(f, blocks):
    """Cf with the pseudo-resistor's conductance in parallel."""
    return blocks.g_pr + 1j * omega(f) * blocks.cf


def closed_loop_gain(f, blocks):
    """Differential output over differential electrode voltage.

    The half circuit's KCL at the OTA input x, with the opposite output at -A x, gives
    G = A / (Zin (1/Zin + jw Cp + Yf (1 + A))). With Rs = 0 and G_pr = 0 this is
    (Cin/Cf) / (1 + 1/(beta A)) with beta = Cf / (Cin + Cf + Cp).
    """
    a = blocks.ota(f)
    zin = input_impedance(f, blocks)
    denominator = 1 / zin + 1j * omega(f) * blocks.cp + feedback_admittance(f, blocks) * (1 + a)
    return a / (zin * denominator)


def beta(blocks):
    return blocks.cf / (blocks.cin + blocks.cf + blocks.cp)


def gain_db(f, blocks):
    return 20 * np.log10(np.abs(closed_loop_gain(f, blocks)))


def corner(blocks, side, reference=10.0):
    """The -3 dB frequency below (side 'low') or above (side 'high') the reference frequency."""
    target = gain_db(reference, blocks) - 3
    if side == "low":
        lower, upper = 1e-12, reference
    elif side == "high":
        lower, upper = reference, blocks.frequency[-1]
    else:
        raise ValueError(f"side is 'low' or 'high', not {side!r}")
    excess = lambda log_f: gain_db(10 ** log_f, blocks) - target
    if excess(np.log10(lower)) * excess(np.log10(upper)) > 0:
        raise ValueError(f"no -3 dB crossing between {lower:g} and {upper:g} Hz")
    return 10 ** brentq(excess, np.log10(lower), np.log10(upper), xtol=1e-9)


def high_pass_hz(blocks):
    """f_HP = G_pr / (2 pi Cf), the pole of the feedback admittance."""
    return blocks.g_pr / (2 * np.pi * blocks.cf)


def ota_noise_referral(f, blocks):
    """Input-referred over OTA-referred noise voltage: 1 + Zin (jw Cp + Yf)."""
    return np.abs(1 + input_impedance(f, blocks) * (1j * omega(f) * blocks.cp + feedback_admittance(f, blocks)))


def current_noise_referral(f, blocks):
    """Input-referred voltage per noise current into one OTA input: |Zin|."""
    return np.abs(input_impedance(f, blocks))


def junction_current_density(blocks, temp_c):
    """4kT G_pr, in A^2/Hz: the whole current noise of the element at zero bias, where it is in
    thermal equilibrium, its junctions' share included."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * blocks.g_pr


def element_current_density(blocks, temp_c, simulated):
    """The element's current noise: .noise holds part of 4kT G_pr, the channels' noise as BSIM4
    gives it and no junction noise, so the larger of the two counts at each frequency, never their sum."""
    return np.maximum(simulated, junction_current_density(blocks, temp_c))


def input_noise_density(f, blocks, ota_density, current_density):
    """Differential input noise in V^2/Hz from the OTA's input noise (V^2/Hz) and the current noise
    (A^2/Hz) of the pseudo-resistor on each side, the two sides uncorrelated."""
    return (ota_noise_referral(f, blocks) ** 2 * ota_density
            + 2 * current_noise_referral(f, blocks) ** 2 * current_density)


def rms(f, density):
    """Square root of the density integrated over the grid by the trapezoidal rule."""
    return float(np.sqrt(np.trapezoid(density, f)))


def two_sided_response(f, blocks, drive_p, drive_n, sides=None, cm_to_dm=0.0, cm_to_cm=0.0):
    """Both outputs for electrode voltages drive_p and drive_n, each side with its own Rs, Cin, Cf and G_pr.

    sides is {"p": {...}, "n": {...}} of overrides of rs, cin, cf, g_pr; the OTA gives
    out_p - out_n = A (x_p - x_n) + cm_to_dm x_c and (out_p + out_n) / 2 = cm_to_cm x_c.
    """
    sides = sides or {}
    w = omega(f)
    a = blocks.ota(f)

    def value(side, name):
        return sides.get(side, {}).get(name, getattr(blocks, name))

    admittance = {}
    for side in ("p", "n"):
        zin = value(side, "rs") + 1 / (1j * w * value(side, "cin"))
        admittance[side] = (1 / zin, value(side, "g_pr") + 1j * w * value(side, "cf"))

    # out_n and out_p as rows of coefficients on (x_p, x_n)
    out_p = np.array([a / 2 + (cm_to_dm / 2 + cm_to_cm) / 2, -a / 2 + (cm_to_dm / 2 + cm_to_cm) / 2])
    out_n = np.array([-a / 2 + (cm_to_cm - cm_to_dm / 2) / 2, a / 2 + (cm_to_cm - cm_to_dm / 2) / 2])

    # KCL at x_p (feedback to out_n) and at x_n (feedback to out_p)
    yin_p, yf_p = admittance["p"]
    yin_n, yf_n = admittance["n"]
    yp = 1j * w * blocks.cp
    matrix = np.array([
        [yin_p + yp + yf_p - yf_p * out_n[0], -yf_p * out_n[1]],
        [-yf_n * out_p[0], yin_n + yp + yf_n - yf_n * out_p[1]],
    ])
    x = np.linalg.solve(matrix, np.array([yin_p * drive_p, yin_n * drive_n]))
    return out_p @ x, out_n @ x


def cmrr_db(f, blocks, sides=None, cm_to_dm=0.0, cm_to_cm=0.0):
    """Differential gain over common-mode-to-differential gain, in dB."""
    differential = np.subtract(*two_sided_response(f, blocks, 0.5, -0.5, sides, cm_to_dm, cm_to_cm))
    common = np.subtract(*two_sided_response(f, blocks, 1.0, 1.0, sides, cm_to_dm, cm_to_cm))
    if abs(common) <= 1e-12 * abs(differential):
        raise ValueError("the channel has no common-mode to differential path, so its CMRR is unbounded")
    return float(20 * np.log10(abs(differential / common)))


def drift(blocks, across, current, rate_v_per_s, hours=1.0, limit=None):
    """Voltage across one pseudo-resistor while its electrode drifts at a constant rate.

    Charge at the OTA input: Cin dv_e/dt = Cf du/dt + I_pr(u), with u the input minus the
    output and I_pr(u) from the pseudo-resistor's DC sweep. Returns time (s) and u (V), ending
    early where |u| reaches limit.
    """
    order = np.argsort(across)
    across, current = np.asarray(across)[order], np.asarray(current)[order]

    def slope(_, u):
        if not across[0] <= u[0] <= across[-1]:
            raise ValueError(f"{u[0]:.3f} V across the pseudo-resistor is outside its sweep")
        return [(blocks.cin * rate_v_per_s - np.interp(u[0], across, current)) / blocks.cf]

    events = []
    if limit is not None:
        reached = lambda _, u: abs(u[0]) - limit
        reached.terminal = True
        events.append(reached)

    seconds = 3600.0 * hours
    solution = solve_ivp(slope, (0.0, seconds), [0.0], method="LSODA", max_step=seconds / 200,
                         t_eval=np.linspace(0.0, seconds, 361), events=events or None,
                         rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise RuntimeError(f"drift: {solution.message}")
    if limit is not None and solution.t_events[0].size:
        return (np.append(solution.t, solution.t_events[0][0]),
                np.append(solution.y[0], solution.y_events[0][0][0]))
    return solution.t, solution.y[0]


def element_spectrum(element, tone=0.15, interferer=0.05, samples=4000):
    """The element's current over one common period (0.1 s) of the tone, 0.15 V at 10 Hz from the
    output side, and the 50 mV, 50 Hz common-mode interferer on the input side: amplitudes at
    multiples of 10 Hz, index k at 10 k Hz, with the signed average at index 0."""
    phase = 2 * np.pi * np.arange(samples) / samples
    spectrum = np.fft.rfft(element(tone * np.sin(phase) + interferer * np.sin(5 * phase))) / samples
    amplitudes = 2 * np.abs(spectrum)
    amplitudes[0] = spectrum[0].real
    return amplitudes


def element_h3_ratio(element, cf, f=10.0, tone=0.15, interferer=0.05):
    """Third-harmonic current over 3 w Cf 1 % of the tone, the current that puts 1 % HD3 on the output."""
    return element_spectrum(element, tone, interferer)[3] / (3 * omega(f) * cf * 0.01 * tone)


def element_rectified_ratio(element, tone=0.15, interferer=0.05):
    """Average current over 10 mV G, what 10 mV of DC across the element conducts."""
    return abs(element_spectrum(element, tone, interferer)[0]) / (0.01 * element.conductance)


def waveform(amplitudes, samples):
    """One period sampled from complex peak amplitudes, index k at k times the fundamental."""
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    spectrum[:len(amplitudes)] = np.asarray(amplitudes) * samples / 2
    spectrum[0] = np.real(amplitudes[0]) * samples
    spectrum[-1] = 0
    return np.fft.irfft(spectrum, n=samples)


def peaks(wave):
    """Complex peak amplitudes of one sampled period, the average at index 0."""
    spectrum = np.fft.rfft(wave) * 2 / len(wave)
    spectrum[0] /= 2
    spectrum[-1] = 0
    return spectrum


def harmonic_balance(f, amplitude, blocks, element, samples=1024, tolerance=1e-10, iterations=200):
    """Harmonics of the differential output D for a differential input amplitude cos(w t), with the
    element's DC sweep across each Cf, and the inputs' common mode above the outputs' (V).

    The KCL of each half circuit at its OTA input x, at each harmonic k f:
        Yin (v_in / 2 - x) = jw Cp x + jw Cf (x - out_opposite) + I_e
    with x = D / (2A) and out_opposite = -D / 2, so the element sees u = D (1 + A) / (2A) on top of
    the input common mode x_cm on one side, and -u on the other. The differential half carries
    (I_e(x_cm + u) - I_e(x_cm - u)) / 2, and x_cm is where the two elements' average currents sum
    to zero, since the inputs have no other DC path. With I_e = G u + I_nl,
        D = (Yin v_in / 2 - I_nl) / L,   L = (Yin + jw Cp + (G + jw Cf)(1 + A)) / (2A),
    which is iterated on the harmonics of I_nl; each pass shrinks the error by about G / |G + jw Cf|.
    """
    harmonic = np.arange(samples // 2 + 1)
    fk = harmonic * f
    a = blocks.ota(np.maximum(fk, blocks.frequency[0]))
    w = omega(fk)
    yin = input_admittance(fk, blocks)
    loop = (yin + 1j * w * blocks.cp + (element.conductance + 1j * w * blocks.cf) * (1 + a)) / (2 * a)
    across_per_output = (1 + a) / (2 * a)
    drive = np.zeros(harmonic.size, dtype=complex)
    drive[1] = yin[1] * amplitude / 2

    output = drive / loop
    for _ in range(iterations):
        u = waveform(output * across_per_output, samples)
        reach = np.max(np.abs(u))
        low, high = element.across[0] + reach, element.across[-1] - reach
        balance = lambda x: np.mean(element(x + u) + element(x - u))
        if low >= high or balance(low) * balance(high) > 0:
            raise ValueError(f"no DC balance of the inputs inside the element's sweep at {1e3 * reach:.1f} mV across")
        common_mode = brentq(balance, low, high, xtol=1e-12)
        nonlinear = peaks((element(common_mode + u) - element(common_mode - u)) / 2 - element.conductance * u)
        updated = (drive - nonlinear) / loop
        if np.max(np.abs(updated - output)) <= tolerance * abs(updated[1]):
            return updated, common_mode
        output = updated
    raise RuntimeError(f"harmonic balance did not settle in {iterations} passes")


def distortion_db(output, highest=5):
    """Harmonics 2 to highest over the fundamental, in dB, as the thd bench counts them."""
    return float(20 * np.log10(np.sqrt(np.sum(np.abs(output[2:highest + 1]) ** 2)) / abs(output[1])))


def thd_db(f, amplitude, blocks, element, highest=5):
    """The channel's THD at f for a differential input of amplitude peak, from the element's DC sweep."""
    output, _ = harmonic_balance(f, amplitude, blocks, element)
    return distortion_db(output, highest)
