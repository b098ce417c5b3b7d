import math

import numpy as np

BITS = 10
CODES = 1 << BITS
MID_CODE = CODES >> 1
BOLTZMANN = 1.380649e-23

# sine test
RECORD = 4096
CYCLES = 2039                # prime to the record, fin = fs x 2039/4096
LEVEL_DBFS = -1.0
SAMPLE_RATE = 250e3


class ModelError(Exception):
    """Parameters that are missing, or that the model can't use."""


def need(table, *keys):
    value = table
    for key in keys:
        try:
            value = value[key]
        except (KeyError, TypeError, IndexError):
            raise ModelError(f"parameter {'.'.join(str(k) for k in keys)} missing") from None
    return value


def curve(table, name, x_key, y_key):
    """(x, y) of a measured curve, sorted by x, with at least two points and no repeated x."""
    x = np.asarray(need(table, name, x_key), dtype=float)
    y = np.asarray(need(table, name, y_key), dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ModelError(f"{name}: {x_key} and {y_key} must be lists of equal length, two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: a value is not a number")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{name}: {x_key} repeats a point")
    return x, y


class Converter:
    """The converter from its blocks' simulated parameters, at one corner and mismatch sample.

    A conversion compares the sampled input vs with the DAC plus the offset that calibration leaves:

        comp = 1  when  vdac(trial) + offset > vs + noise

    vdac(b) = vref sum(b_k C_k) / (sum C_k + C_dummy), since the dummy samples the input and then sits at avss, and
    the top plate's own capacitance scales both sides alike. Calibration samples vmid through the buffer at
    mid-code and trims the comparator until vmid's sample sits on the mid-code threshold, less the search's
    residual r (input-referred, positive when the threshold ends below the offset):

        offset = vs(vmid) - vdac(512) + r

    The sample is the input through the buffer and the track path:

        vs = v + e_buf(v) - tau(v) dv/dt + e_mem(v - v_prev) + kT/C noise

    where e_buf is the follower's DC error, tau its tracking time constant with the real load, and e_mem the
    sampled error after an input change from the previous sample (vcm and vref memory)."""

    def __init__(self, params, seed=1):
        self.vref = float(need(params, "vref"))
        if not self.vref > 0:
            raise ModelError("vref must be positive")
        self.lsb = self.vref / CODES

        weights = np.asarray(need(params, "cdac", "weights_f"), dtype=float)
        if weights.shape != (BITS,) or not np.all(weights > 0):
            raise ModelError("cdac.weights_f must hold ten positive capacitances, MSB first")
        dummy = float(need(params, "cdac", "dummy_f"))
        if not dummy >= 0:
            raise ModelError("cdac.dummy_f must not be negative")
        top = float(need(params, "cdac", "top_f"))
        self.weights = weights
        self.sampled = weights.sum() + dummy
        self.top = max(top, 0.0)

        self.buffer_in, buffer_out = curve(params, "buffer", "vin", "vout")
        self.buffer_error = buffer_out - self.buffer_in
        self.track_in, self.tau = curve(params, "tracking", "vin", "tau_s")
        memory_prev = np.asarray(need(params, "memory", "vprev"), dtype=float)
        memory_new = np.asarray(need(params, "memory", "vnew"), dtype=float)
        memory_error = np.asarray(need(params, "memory", "error_v"), dtype=float)
        if not (memory_prev.shape == memory_new.shape == memory_error.shape) or len(memory_prev) < 2:
            raise ModelError("memory: vprev, vnew and error_v must be lists of equal length, two points or more")
        self.memory_step, self.memory_error = self._by_step(memory_new - memory_prev, memory_error)

        self.vmid = float(need(params, "vmid_v"))
        self.residual = float(need(params, "trim", "residual_v"))
        # the comparator's noise is at its own input, behind the top plate's division
        attenuation = float(need(params, "trim", "attenuation"))
        if not 0 < attenuation <= 1:
            raise ModelError("trim.attenuation must lie in (0, 1]")
        self.noise = float(need(params, "comparator", "noise_v")) / attenuation
        if not self.noise >= 0:
            raise ModelError("comparator.noise_v must not be negative")
        temp = float(params.get("temp_c", 27.0))
        self.ktc = math.sqrt(BOLTZMANN * (temp + 273.15) / (self.sampled + self.top)) * (
            (self.sampled + self.top) / self.sampled)

        self.offset = self.sample(np.array([self.vmid]))[0] - self.dac(np.array([MID_CODE]))[0] + self.residual
        self.rng = np.random.default_rng(seed)

    @staticmethod
    def _by_step(step, error):
        """Memory error against input step, steps of equal size averaged."""
        table = {}
        for s, e in zip(np.round(step, 6), error):
            table.setdefault(float(s), []).append(float(e))
        steps = np.array(sorted(table))
        if len(steps) < 2:
            raise ModelError("memory: two different steps or more are needed")
        return steps, np.array([np.mean(table[s]) for s in steps])

    def dac(self, codes):
        codes = np.asarray(codes, dtype=np.int64)
        bits = (codes[..., None] >> np.arange(BITS - 1, -1, -1)) & 1
        return self.vref * (bits * self.weights).sum(axis=-1) / self.sampled

    def buffer(self, v):
        return np.interp(v, self.buffer_in, self.buffer_error)

    def sample(self, v, slope=None, previous=None, noise=False):
        """The sampled input vs for pin inputs v (V), their slopes (V/s) and the previous samples' inputs."""
        v = np.asarray(v, dtype=float)
        vs = v + self.buffer(v)
        if slope is not None:
            vs = vs - np.interp(v, self.track_in, self.tau) * slope
        if previous is not None:
            vs = vs + np.interp(v - previous, self.memory_step, self.memory_error)
        if noise:
            vs = vs + self.rng.normal(0.0, self.ktc, size=vs.shape)
        return vs

    def convert(self, vs, noise=False):
        """Codes of the sampled inputs vs, one decision a bit from the MSB, comparator noise on each."""
        vs = np.asarray(vs, dtype=float)
        code = np.zeros(vs.shape, dtype=np.int64)
        for k in range(BITS - 1, -1, -1):
            trial = code | (1 << k)
            level = vs + self.rng.normal(0.0, self.noise, size=vs.shape) if noise else vs
            above = self.dac(trial) + self.offset > level
            code = np.where(above, code, trial)
        return code

    def code(self, v, previous=None):
        """Code of a DC input v without noise; previous is the input before it, whose code the DAC holds when
        tracking starts."""
        v = np.atleast_1d(np.asarray(v, dtype=float))
        prev = None if previous is None else np.atleast_1d(np.asarray(previous, dtype=float))
        return self.convert(self.sample(v, previous=prev))

    def code_error(self, v, previous=None):
        """Calibrated code error (code + 0.5) - v / LSB of a DC input v, without noise."""
        v = np.atleast_1d(np.asarray(v, dtype=float))
        return self.code(v, previous) + 0.5 - v / self.lsb

    def code_error_moving(self, v, slope, previous):
        """Code error of an input sampled at level v while moving at slope (V/s), without noise."""
        v = np.atleast_1d(np.asarray(v, dtype=float))
        code = self.convert(self.sample(v, np.atleast_1d(slope), np.atleast_1d(previous)))
        return code + 0.5 - v / self.lsb

    def transitions(self, points_per_lsb=64):
        """Input levels (V) at which each code from 1 to 1023 begins, from a fine DC sweep without noise."""
        v = np.arange(-2 * points_per_lsb, (CODES + 2) * points_per_lsb) * (self.lsb / points_per_lsb)
        code = self.convert(self.sample(v))
        if np.any(np.diff(code) < 0):
            raise ModelError("the transfer is not monotonic")
        # a code that the sweep never reaches begins at its end
        first = np.searchsorted(code, np.arange(1, CODES), side="left")
        return v[np.clip(first, 0, len(v) - 1)]

    def linearity(self):
        """INL and DNL (LSB) of codes 1..1022 against the straight line through the first and last transitions."""
        levels = self.transitions()
        width = (levels[-1] - levels[0]) / (len(levels) - 1)
        dnl = np.diff(levels) / width - 1.0
        inl = (levels - levels[0]) / width - np.arange(len(levels))
        return inl, dnl

    def sine(self, record=RECORD, cycles=CYCLES, level_dbfs=LEVEL_DBFS, rate=SAMPLE_RATE, noise=True):
        """Codes of a coherently sampled sine about vref/2; returns (codes, pin inputs)."""
        n = np.arange(record)
        amplitude = 10 ** (level_dbfs / 20) * self.vref / 2
        omega = 2 * math.pi * cycles / record
        v = self.vref / 2 + amplitude * np.sin(omega * n)
        slope = amplitude * omega * rate * np.cos(omega * n)
        previous = np.roll(v, 1)
        return self.convert(self.sample(v, slope, previous, noise=noise), noise=noise), v


def spectrum(codes, cycles=CYCLES):
    """SNDR, SFDR (dB) and ENOB of a coherent record, DC excluded and the signal in one bin."""
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1 or len(x) < 16 or not 0 < cycles < len(x) // 2:
        raise ModelError("a record of 16 codes or more and a signal bin below half the record are needed")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    power[0] = 0.0
    if len(x) % 2 == 0:
        power[-1] /= 2          # the Nyquist bin counts once
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("no signal, or a record without noise or distortion")
    sndr = 10 * math.log10(signal / rest)
    spur = np.delete(power, cycles).max()
    return {"sndr_db": sndr, "sfdr_db": 10 * math.log10(signal / spur), "enob": (sndr - 1.76) / 6.02}


def figures(params, seed=1):
    """The model's figures at one corner and sample."""
    converter = Converter(params, seed)
    out = {}
    for name, v in (("0v1", 0.1), ("1v25", 1.25), ("2v4", 2.4)):
        out[f"code_err_{name}_lsb"] = float(converter.code_error(v)[0])
    inl, dnl = converter.linearity()
    out["inl_max_lsb"] = float(np.max(np.abs(inl)))
    out["dnl_max_lsb"] = float(np.max(np.abs(dnl)))
    out["dnl_min_lsb"] = float(np.min(dnl))
    codes, _ = converter.sine()
    out.update(spectrum(codes))
    out["offset_lsb"] = converter.offset / converter.lsb
    out["ktc_noise_uv"] = 1e6 * converter.ktc
    return out
