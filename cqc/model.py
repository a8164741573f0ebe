# ----------------------------------------------------------------------------
# model.py   Sampled loop model with the injection-locked prescaler
# ----------------------------------------------------------------------------
import json
import math
import random
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from .benches.prescaler import cap_step

F_REF        = 48e6
PERIOD       = 1 / F_REF
N_BY_MODE    = {0: 8, 1: 12}
TSPC_BY_MODE = {0: 4, 1: 6}
MONITOR      = 4
WINDOW_V     = 0.30
BANDS        = 16
COLD, HOT    = -40.0, 125.0

# Pump trim table and gain check
NIN          = (41, 32, 25, 20)
TRIM_RATIO   = tuple((15 + k % 4) / NIN[k // 4] / (18 / 32) for k in range(16))
TRIM_QUANT   = tuple(round(256 * ratio) for ratio in TRIM_RATIO)
TRIM_RESET   = 7
GAIN_CYCLES  = 256
GAIN_NOMINAL = {0: 105, 1: 70}

# Prescaler DACs and tracking
PRE_CODES       = 128
PRE_CAPS        = 4
TRACK_CYCLES    = 1024
TRACK_DECISIONS = 64
TRACK_MAJORITY  = 48

# Forced vctrl settles from a 0.3 V step to 10 mV in 1.1 to 1.9 us in the pump
# bench, which this time constant reproduces at the slow end.
FORCE_TAU_S = 0.55e-6

# A slip from a test hook happens within the last 2 ns of a reference cycle, so its extra fb edge
# comes just ahead of the reference edge and the PFD leaves the lost cycle in place.
SLIP_S = 2e-9


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    corner:          str
    vdd:             float
    temp:            float
    band_mhz:        list    # [band] frequency at 0.30 V, vdd/2 and vdd - 0.30 V
    drift_temps:     list    # C
    drift_ratio:     list    # frequency at a fixed vctrl against the corner temperature; band 8's at vdd/2, for every band
    vco_lag_s:       list    # [mode] time constant of vctrl to the ring's bias at the loop's band
    pump_ua:         list    # [mode][trim] mean of up and down
    pump_offset_s:   list    # [mode] net charge of one PFD reset in lock over the pump current, + up
    r_ohm:           float
    c1_f:            float
    c2_f:            float
    force_v:         list    # low, mid, high
    pre_cap:         list    # [mode] cap code of the curves
    pre_codes:       list    # current codes of the curves
    pre_temps:       list    # C
    pre_free_mhz:    list    # [mode][temp][code] with both injectors held on
    pre_cap_ratio:   list    # [mode] frequency ratio for one cap code up
    injection_shift: list    # [mode] natural frequency with injection, relative to free-running
    lock_half:       list    # [mode] half lock range, fraction of the injecting frequency
    phase_centre_s:  list    # [mode] prescaler edge after the inj edge at zero detuning
    phase_gain:      list    # [mode] locked-phase slope against Adler's angle, 1 for the ideal
    phase_sign:      list    # [mode] +1 when the phase delay grows with the natural frequency
    window_s:        float
    trim_delay_s:    list    # latch 1 delay after the prescaler edge less the tap delay, each trim

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        names = {item.name for item in fields(cls)}
        missing, extra = names - set(data), set(data) - names
        if missing or extra:
            raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(extra)}")
        return cls(**data)

    def window(self):
        return WINDOW_V, self.vdd - WINDOW_V


def typical():
    """tt figures of the model bench's block runs (cqc.benches.blocks at tt, schematic), typed in.

    The VCO, pump, filter, lag and reset-charge figures come from the block runs on the split-header
    V-I converter at commit b1bbf62 (gate filter 400 kOhm / 38 pF); the 200 kOhm / 77 pF filter of
    commit 49df7b2 moves the band curves by at most 0.7 % and was not typed in again. The prescaler's
    and sampler's figures come from the block runs before the split header, which it does not touch.
    """
    trim = (0.6524, 0.6961, 0.7398, 0.7837, 0.8333, 0.8888, 0.9443, 1.0000,
            1.0638, 1.1343, 1.2050, 1.2757, 1.3267, 1.4146, 1.5025, 1.5904)
    return Parameters(
        corner="tt", vdd=1.20, temp=27.0,
        band_mhz=[
            [242.2, 309.8, 390.5], [258.6, 326.0, 407.1], [275.7, 343.1, 424.6], [294.1, 361.6, 443.5],
            [313.8, 381.5, 463.9], [334.7, 402.5, 485.3], [356.7, 424.5, 507.0], [380.6, 448.9, 530.0],
            [407.5, 476.3, 557.8], [435.3, 504.2, 585.8], [464.8, 531.5, 615.1], [496.6, 563.9, 647.1],
            [530.6, 599.3, 682.4], [567.8, 637.5, 719.7], [608.7, 678.0, 759.2], [653.5, 723.5, 801.9],
        ],
        drift_temps=[-40.0, 27.0, 125.0], drift_ratio=[0.9870, 1.0, 0.9870],
        vco_lag_s=[1.60e-9, 1.88e-9],
        pump_ua=[[14.002 * r for r in trim], [20.995 * r for r in trim]],
        pump_offset_s=[-17.4e-12, -27.0e-12],
        r_ohm=12.98e3, c1_f=46.18e-12, c2_f=3.852e-12,
        force_v=[0.3012, 0.5991, 0.8971],
        pre_cap=[1, 1], pre_codes=[0, 64, 127], pre_temps=[-40.0, 27.0, 125.0],
        pre_free_mhz=[
            [[114.0, 204.8, 279.5], [140.4, 246.9, 330.0], [185.2, 315.2, 407.4]],
            [[182.3, 316.2, 420.0], [220.8, 374.8, 487.6], [282.7, 444.2, 532.2]],
        ],
        pre_cap_ratio=[0.7402, 0.7402],
        injection_shift=[-0.0936, -0.1208],
        lock_half=[0.1640, 0.2049],
        phase_centre_s=[256.1e-12, 165.4e-12],
        phase_gain=[0.412, 0.448],
        phase_sign=[-1, -1],
        window_s=130.0e-12,
        trim_delay_s=[-297.2e-12, -229.2e-12, -165.4e-12, -105.0e-12, -46.0e-12, 10.9e-12, 66.8e-12, 121.5e-12],
    )


# ----------------------------------------------------------------------------
# Pump trim and gain check
# ----------------------------------------------------------------------------

def trim_ratio(k):
    return TRIM_RATIO[k]


def pump_trim_for(mode, count_low, count_high):
    """Trim code that the gain check picks from the fb counts at the low and high force levels, or None."""
    difference = count_high - count_low
    if difference <= 0:
        return None
    target = GAIN_CYCLES * GAIN_NOMINAL[mode]
    errors = [abs(quant * difference - target) for quant in TRIM_QUANT]
    best = min(range(len(errors)), key=lambda k: (errors[k], k))
    if best in (0, len(errors) - 1) and 16 * errors[best] > target:
        return None
    return best


# ----------------------------------------------------------------------------
# VCO and prescaler curves
# ----------------------------------------------------------------------------

def _interpolate(x, xs, ys):
    if x <= xs[0]:
        i = 0
    elif x >= xs[-1]:
        i = len(xs) - 2
    else:
        i = 0
        while xs[i + 1] < x:
            i += 1
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


def drift(params, temp):
    """Frequency at a fixed control voltage relative to the corner temperature."""
    pairs = sorted(set(zip(params.drift_temps, params.drift_ratio)))
    return _interpolate(temp, [t for t, _ in pairs], [r for _, r in pairs])


def band_curve(params, band):
    """(c0, c1, c2) in Hz of the quadratic through the band's three points, in v - vdd/2."""
    low, mid, high = (f * 1e6 for f in params.band_mhz[band])
    half = params.vdd / 2 - WINDOW_V
    return mid, (high - low) / (2 * half), (high - 2 * mid + low) / (2 * half * half)


def vco_hz(params, band, vctrl, temp=None):
    c0, c1, c2 = band_curve(params, band)
    x = vctrl - params.vdd / 2
    return (c0 + c1 * x + c2 * x * x) * drift(params, params.temp if temp is None else temp)


def kvco_hz(params, band, vctrl, temp=None):
    c0, c1, c2 = band_curve(params, band)
    x = vctrl - params.vdd / 2
    return (c1 + 2 * c2 * x) * drift(params, params.temp if temp is None else temp)


def band_for(params, mode, temp=None):
    """Band whose frequency at vdd/2 lies nearest N x 48 MHz, as the band search ends."""
    target = N_BY_MODE[mode] * F_REF
    return min(range(BANDS), key=lambda band: abs(vco_hz(params, band, params.vdd / 2, temp) - target))


def lock_vctrl(params, mode, band, temp=None, held=True):
    """Control voltage at which the band runs at N x 48 MHz, held inside the window unless asked."""
    target = N_BY_MODE[mode] * F_REF
    low, high = params.window()
    vctrl = params.vdd / 2
    for _ in range(20):
        vctrl -= (vco_hz(params, band, vctrl, temp) - target) / kvco_hz(params, band, vctrl, temp)
        if held:
            vctrl = min(max(vctrl, low), high)
    return vctrl


def window_margin(params, mode, start_c=COLD, stop_c=HOT, points=34):
    """Smallest distance (V) of the lock point from the window's edges over temperature, band held.

    The band is the one the band search picks at start_c. A negative margin is the distance beyond
    the edge that the lock point would need.
    """
    band = band_for(params, mode, start_c)
    low, high = params.window()
    margin = math.inf
    for k in range(points + 1):
        vctrl = lock_vctrl(params, mode, band, start_c + (stop_c - start_c) * k / points, held=False)
        margin = min(margin, vctrl - low, high - vctrl)
    return margin


def operating_point(params, mode, temp=None):
    """(band, vctrl, Kvco in Hz/V) in lock after the band search at temp."""
    band = band_for(params, mode, temp)
    vctrl = lock_vctrl(params, mode, band, temp)
    return band, vctrl, kvco_hz(params, band, vctrl, temp)


def gain_counts(params, mode, band, temp=None):
    """fb counts over 256 reference cycles through the bypass at the low and high force levels."""
    scale = GAIN_CYCLES / (N_BY_MODE[mode] * F_REF)
    low, high = params.force_v[0], params.force_v[2]
    return (math.floor(scale * vco_hz(params, band, low, temp)),
            math.floor(scale * vco_hz(params, band, high, temp)))


def model_trim(params, mode, temp=None):
    """Pump trim that the gain check picks at this corner, or None when it fails."""
    band = band_for(params, mode, temp)
    return pump_trim_for(mode, *gain_counts(params, mode, band, temp))


def prescaler_free_hz(params, mode, cap, code, temp):
    """Prescaler output frequency with both injectors held on (inj_en 0)."""
    rows = [_interpolate(code, params.pre_codes, row) for row in params.pre_free_mhz[mode]]
    frequency = _interpolate(temp, params.pre_temps, rows) * 1e6
    return frequency * params.pre_cap_ratio[mode] ** (cap - params.pre_cap[mode])


def centre_setting(params, mode, temp):
    """(cap, current code) as centring leaves them: the first cap from the curves' own outwards whose
    centred code lies in the middle half of the DAC, else the one nearest the middle."""
    caps = sorted(range(PRE_CAPS), key=lambda cap: (abs(cap - params.pre_cap[mode]), cap))
    settings = [(cap, centre_code(params, mode, temp, cap)) for cap in caps]
    for cap, code in settings:
        if not cap_step(code):
            return cap, code
    return min(settings, key=lambda setting: abs(setting[1] - (PRE_CODES - 1) / 2))


def centre_code(params, mode, temp, cap=None):
    """Current code whose natural frequency with injection lies nearest half the VCO frequency."""
    cap = params.pre_cap[mode] if cap is None else cap
    shift = params.injection_shift[mode]
    target = N_BY_MODE[mode] * F_REF / 2
    return min(range(PRE_CODES),
               key=lambda code: abs(prescaler_free_hz(params, mode, cap, code, temp) * (1 + shift) - target))


# ----------------------------------------------------------------------------
# Loop transfer functions
# ----------------------------------------------------------------------------

def loop_gain(k, r, c1, c2, frequencies_hz, lag_s=0.0):
    """Icp Kvco Z(s) / (N s) with the half-cycle sampling delay and the VCO's control lag;
    k = Icp Kvco / N in A/(V s)."""
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return k * impedance / s * np.exp(-s * PERIOD / 2) / (1 + s * lag_s)


def loop_constant(params, mode, trim, temp=None):
    _, _, kvco = operating_point(params, mode, temp)
    return params.pump_ua[mode][trim] * 1e-6 * kvco / N_BY_MODE[mode]


def open_loop(params, mode, trim, frequencies_hz):
    k = loop_constant(params, mode, trim)
    return loop_gain(k, params.r_ohm, params.c1_f, params.c2_f, frequencies_hz, params.vco_lag_s[mode])


def closed_loop(params, mode, trim, frequencies_hz):
    gain = open_loop(params, mode, trim, frequencies_hz)
    return gain / (1 + gain)


def minus_3db_hz(transfer, low=1e3, high=F_REF / 2, points=4000):
    """First frequency above the peak where |transfer| falls to 1/sqrt(2), for a unity gain at DC."""
    grid = np.logspace(np.log10(low), np.log10(high), points)
    magnitude = np.abs(transfer(grid))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 2 ** -0.5)[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below the upper frequency")
    a, b = grid[peak + below[0] - 1], grid[peak + below[0]]
    for _ in range(60):
        middle = math.sqrt(a * b)
        if abs(transfer(np.array([middle]))[0]) < 2 ** -0.5:
            b = middle
        else:
            a = middle
    return math.sqrt(a * b)


def bandwidth_mhz(params, mode, trim):
    return minus_3db_hz(lambda f: closed_loop(params, mode, trim, f)) / 1e6


def margins(k, r, c1, c2, lag_s=0.0):
    """(crossover Hz, phase margin deg, peaking dB) of the loop."""
    grid = np.logspace(3, np.log10(F_REF / 2), 4000)
    gain = loop_gain(k, r, c1, c2, grid, lag_s)
    index = int(np.nonzero(np.abs(gain) < 1)[0][0])
    a, b = grid[index - 1], grid[index]
    for _ in range(60):
        middle = math.sqrt(a * b)
        if abs(loop_gain(k, r, c1, c2, [middle], lag_s)[0]) < 1:
            b = middle
        else:
            a = middle
    crossover = math.sqrt(a * b)
    margin = 180 + math.degrees(np.angle(loop_gain(k, r, c1, c2, [crossover], lag_s)[0]))
    peaking = 20 * math.log10(np.max(np.abs(gain / (1 + gain))))
    return crossover, margin, peaking


# ----------------------------------------------------------------------------
# Adler's equation over one interval
# ----------------------------------------------------------------------------

def adler_step(theta, a, b, dt):
    """Angle after dt of d(theta)/dt = a - b sin(theta), by the closed-form solution.

    (sin, cos) of theta/2 follow a linear flow whose matrix squares to (b^2 - a^2)/4, so its
    exponential is a cosh or a cos term. The raw angle is then unwrapped from the motion, which is
    monotonic towards the stable angle when locked and one turn per beat period when not.
    """
    if dt <= 0:
        return theta
    if b == 0.0:
        return theta + a * dt
    k2 = b * b - a * a
    locked = k2 >= 0
    if locked:
        stable = math.asin(max(-1.0, min(1.0, a / b)))
        rate = a - b * math.sin(theta)
        if rate == 0.0:
            return theta
        turn = (theta - stable) / (2 * math.pi)

        # An angle within rounding of the stable one stays there. Left to ceil or floor, a
        # turn count of 12114.000000000002 moved it one whole turn on.
        if abs(turn - round(turn)) < 1e-9:
            return stable + 2 * math.pi * round(turn)
        target = stable + 2 * math.pi * (math.ceil(turn) if rate > 0 else math.floor(turn))
        k = math.sqrt(k2)
        if k * dt > 80:
            return target
        c, s = (math.cosh(k * dt / 2), math.sinh(k * dt / 2) / (k / 2)) if k > 0 else (1.0, dt)
    else:
        k = math.sqrt(-k2)
        c, s = math.cos(k * dt / 2), math.sin(k * dt / 2) / (k / 2)

    y, x = math.sin(theta / 2), math.cos(theta / 2)
    y, x = c * y + s * (-b * y + a * x) / 2, c * x + s * (-a * y + b * x) / 2
    raw = 2 * math.atan2(y, x)
    two_pi = 2 * math.pi

    if locked:
        span = abs(target - theta)
        if rate > 0:
            distance = (target - raw) % two_pi
        else:
            distance = (raw - target) % two_pi
        if distance > span:
            distance = 0.0 if two_pi - distance < distance - span else span
        return target - distance if rate > 0 else target + distance

    turns = math.floor(dt * k / two_pi)
    if a > 0:
        return theta + two_pi * turns + (raw - theta) % two_pi
    return theta - two_pi * turns - (theta - raw) % two_pi


# ----------------------------------------------------------------------------
# Plant: the analog core, one reference cycle at a time
# ----------------------------------------------------------------------------

IDLE, UP, DOWN = 0, 1, -1


class Plant:
    """The analog core as the logic sees it, advanced one reference cycle per call."""

    def __init__(self, params, mode=1, temp=None, seed=1):
        self.params = params
        self.temp = params.temp if temp is None else float(temp)
        self.vco_scale = 1.0
        self.mon_offset_s = 0.0
        self._shift = list(params.injection_shift)
        self._free_override = None
        self._extra_vco = 0.0
        self._extra_theta = 0.0
        self._silent = False

        self._generator = random.Random(seed)
        self.charge = params.vdd / 2 * (params.c1_f + params.c2_f)
        self.difference = 0.0
        self.control = params.vdd / 2
        self.phase = self._generator.random() * 1000
        self.theta = self._generator.uniform(-math.pi, math.pi)
        self.bypass_state = self._generator.randrange(2)
        self._skip_reference = False
        self._carried = []
        self.fb_count = 0
        self.ref_count = 0
        self.pfd = IDLE
        self.mode = mode
        self._source = None
        self.fb_next = None
        self.mon_next = None
        self._cache = {}

    # Test hooks

    @property
    def injection_shift(self):
        return self._shift[self.mode]

    @injection_shift.setter
    def injection_shift(self, value):
        self._shift = [float(value), float(value)]

    def slip_loop(self):
        """Gain one fb cycle at the end of the next reference cycle, the prescaler staying locked.

        The PFD ignores the extra fb edge, as after a disturbance that held it saturated, so the count
        stays one ahead and the loop stays in lock.
        """
        self._extra_vco += N_BY_MODE[self.mode]
        self._silent = True

    def slip_prescaler(self):
        """The prescaler gains one VCO cycle at the end of the next reference cycle."""
        self._extra_theta += 2 * math.pi

    def unlock_prescaler(self, free_hz):
        """The prescaler runs free at free_hz (output) without locking; None restores it."""
        self._free_override = None if free_hz is None else float(free_hz)

    @property
    def vctrl(self):
        return (self.charge + self.params.c1_f * self.difference) / (self.params.c1_f + self.params.c2_f)

    @property
    def plate(self):
        return self.vctrl - self.difference

    def set_filter(self, vctrl, plate):
        """Filter state, with the ring's control settled at vctrl."""
        self.difference = vctrl - plate
        self.charge = self.params.c1_f * plate + self.params.c2_f * vctrl
        self.control = vctrl

    # Divider inputs

    def _sources(self, phase, theta):
        bypass = phase / 2
        prescaler = (phase + theta / (2 * math.pi)) / 2
        return (bypass, prescaler) if self._source == 1 else (prescaler, bypass)

    # Configuration

    def _configure(self, mode, band, cap, code, inj_en, trim):
        params = self.params
        key = (mode, band, cap, code, inj_en, trim, round(self.temp, 3), self.vco_scale,
               self._shift[mode], self._free_override)
        if key == self._cache.get("key"):
            return
        self._cache["key"] = key
        scale = drift(params, self.temp) * self.vco_scale
        c0, c1, c2 = band_curve(params, band)
        self._curve = (c0 * scale, c1 * scale, c2 * scale)
        self._current = params.pump_ua[mode][trim] * 1e-6
        self._lag = params.vco_lag_s[mode]
        free = prescaler_free_hz(params, mode, cap, code, self.temp)
        if self._free_override is not None:
            self._natural, self._lock = self._free_override, 0.0
        elif inj_en:
            self._natural, self._lock = free * (1 + self._shift[mode]), params.lock_half[mode]
        else:
            self._natural, self._lock = free, 0.0

    def _route(self, mode, fb_sel):
        """Point the TSPC and the monitor at their sources, keeping the edges each still needs."""
        divider = TSPC_BY_MODE[mode]
        old = self._sources(self.phase, self.theta) if self._source is not None else None
        changed = (fb_sel, mode) != (self._source, self.mode)
        self._source, self.mode = fb_sel, mode
        self._divider = divider
        if old is None or self.fb_next is None:
            fb, mon = self._sources(self.phase, self.theta)
            self.fb_next = math.floor(fb) + 1 + self._generator.randrange(divider)
            self.mon_next = math.floor(mon) + 1 + self._generator.randrange(MONITOR)
            return
        if changed:
            fb, mon = self._sources(self.phase, self.theta)
            fb_left = min(max(self.fb_next - math.floor(old[0]), 1), divider)
            mon_left = min(max(self.mon_next - math.floor(old[1]), 1), MONITOR)
            self.fb_next = math.floor(fb) + fb_left
            self.mon_next = math.floor(mon) + mon_left

    # Sampler and slip detector, as retimed at the reference edge

    def _decisions(self, trim):
        sample, vco_period = self.sample_position(trim)
        early = 1 if sample < vco_period / 2 else 0
        late = 1 if vco_period / 2 <= sample < vco_period - self.params.window_s else 0
        slip = (math.floor((self.theta + math.pi) / (2 * math.pi)) + self.bypass_state) & 1
        return early, late, slip

    def _frequency(self, vctrl):
        c0, c1, c2 = self._curve
        x = vctrl - self.params.vdd / 2
        return c0 + c1 * x + c2 * x * x

    # One interval of constant pump current

    def _advance(self, dt, current, start):
        """(charge, difference, phase, theta, control) after dt with the pump current held.

        Over the interval vctrl = a + b t + c exp(-t / tau), and the ring's control follows it
        through the V-I converter's lag, which has a closed form of the same kind.
        """
        if dt <= 0:
            return self.charge, self.difference, self.phase, self.theta, self.control
        params = self.params
        c1, c2 = params.c1_f, params.c2_f
        total = c1 + c2
        tau = params.r_ohm * c1 * c2 / total
        decay = math.exp(-dt / tau)
        final = current * tau / c2
        charge = self.charge + current * dt
        difference = final + (self.difference - final) * decay
        a = (self.charge + c1 * final) / total
        b = current / total
        c = c1 * (self.difference - final) / total

        # The lag is kept clear of the filter's own time constant, where the closed form divides by zero.
        lag = self._lag
        if abs(lag - tau) < 1e-3 * tau:
            lag = tau * (1 - 1e-3)
        if lag > 0:
            follow = c * tau / (tau - lag)
            rest = self.control - (a - b * lag + follow)
            fade = math.exp(-dt / lag)
            area = a * dt + b * (dt * dt / 2 - lag * dt) + follow * tau * (1 - decay) + rest * lag * (1 - fade)
            control = a + b * (dt - lag) + follow * decay + rest * fade
        else:
            area = a * dt + b * dt * dt / 2 + c * tau * (1 - decay)
            control = a + b * dt + c * decay

        v0 = self.control
        c0, k1, k2 = self._curve
        x = v0 - params.vdd / 2
        frequency = c0 + k1 * x + k2 * x * x
        slope = k1 + 2 * k2 * x
        advance = frequency * dt + slope * (area - v0 * dt)
        share = max(0.0, min(start + dt, PERIOD) - max(start, PERIOD - SLIP_S)) / SLIP_S
        theta = adler_step(self.theta, 2 * math.pi * (2 * self._natural - advance / dt),
                           2 * math.pi * self._lock * (advance / dt), dt)
        theta += self._extra_theta * share
        phase = self.phase + advance + self._extra_vco * share

        # The pump cannot drive vctrl beyond the window.
        low, high = params.window()
        vctrl = (charge + c1 * difference) / total
        if vctrl > high and current > 0:
            charge = high * total - c1 * difference
        elif vctrl < low and current < 0:
            charge = low * total - c1 * difference
        return charge, difference, phase, theta, control

    def _reset(self, pump):
        """The net charge that the pump leaves on vctrl as the PFD resets, as an impulse into C2."""
        if not pump:
            return
        charge = self.params.pump_offset_s[self.mode] * self._current
        self.charge += charge
        self.difference += charge / self.params.c2_f

    def _commit(self, state):
        self.charge, self.difference, self.phase, self.theta, self.control = state

    def _crossings(self, start, end, t, dt, target, step, edges, below=None):
        """Append the times in (t, t + dt) where a source goes from start to end through target."""
        while end > target:
            time = t + dt * max(target - start, 0.0) / (end - start)
            if below is not None and time >= below:
                break
            edges.append(time)
            target += step
        return target

    # Cycle

    def cycle(self, controls):
        mode = int(controls.get("mode", self.mode))
        band = int(controls.get("band", 8))
        cap = int(controls.get("pre_cap", self.params.pre_cap[mode]))
        code = int(controls.get("pre_cur", 64))
        inj_en = int(controls.get("inj_en", 1))
        trim = int(controls.get("pump_trim", TRIM_RESET))
        force = int(controls.get("force", 0))
        fb_sel = int(controls.get("fb_sel", 0))
        samp_trim = int(controls.get("samp_trim", 4))
        pd = int(controls.get("pd", 0))
        pump = int(controls.get("pump", 1))

        if pd:
            self.pfd = IDLE
            self._carried = []
            return {"fb_edges": [], "mon_edges": [], "early": 0, "late": 0, "slip_state": 0}

        self._configure(mode, band, cap, code, inj_en, trim)
        self._route(mode, fb_sel)
        early, late, slip_state = self._decisions(samp_trim)
        fb_edges, mon_edges = [], []

        if force:
            self._forced(self.params.force_v[force - 1], fb_edges, mon_edges)
        else:
            self._pumped(pump, fb_edges, mon_edges)
        self.fb_count += len(fb_edges)

        if self.mon_offset_s:
            delay = self.mon_offset_s % PERIOD
            shifted = self._carried + [t + delay for t in mon_edges]
            mon_edges = [t for t in shifted if t < PERIOD]
            self._carried = [t - PERIOD for t in shifted if t >= PERIOD]
        return {"fb_edges": fb_edges, "mon_edges": mon_edges, "early": early, "late": late,
                "slip_state": slip_state}

    def _forced(self, level, fb_edges, mon_edges):
        """vctrl driven to a force level, with the pump and the PFD off."""
        params = self.params
        self.pfd = IDLE
        self._skip_reference = False
        self.ref_count += 1
        start = self.vctrl
        vctrl = level + (start - level) * math.exp(-PERIOD / FORCE_TAU_S)
        plate = vctrl + (self.plate - vctrl) * math.exp(-PERIOD / (params.r_ohm * params.c1_f))
        advance = self._frequency((start + vctrl) / 2) * PERIOD
        theta = adler_step(self.theta, 2 * math.pi * (2 * self._natural - advance / PERIOD),
                           2 * math.pi * self._lock * advance / PERIOD, PERIOD)
        theta += self._extra_theta
        phase = self.phase + advance + self._extra_vco
        fb0, mon0 = self._sources(self.phase, self.theta)
        fb1, mon1 = self._sources(phase, theta)
        self.fb_next = self._crossings(fb0, fb1, 0.0, PERIOD, self.fb_next, self._divider, fb_edges)
        self.mon_next = self._crossings(mon0, mon1, 0.0, PERIOD, self.mon_next, MONITOR, mon_edges)
        self.phase, self.theta = phase, theta
        self._extra_vco = self._extra_theta = 0.0
        self.set_filter(vctrl, plate)

    def _pumped(self, pump, fb_edges, mon_edges):
        """PFD, pump and filter with the events of one reference cycle in time order."""
        self.ref_count += 1
        if self._skip_reference:
            self._skip_reference = False
        elif self.pfd == DOWN:
            self.pfd = IDLE
            self._reset(pump)
        else:
            self.pfd = UP
        t = 0.0
        while True:
            # A pending slip starts an interval of its own.
            slipping = self._extra_vco or self._extra_theta
            end = PERIOD - SLIP_S if slipping and t < PERIOD - SLIP_S else PERIOD
            remaining = end - t
            current = self._current * self.pfd if pump else 0.0
            state = self._advance(remaining, current, t)
            fb0, mon0 = self._sources(self.phase, self.theta)
            fb1, mon1 = self._sources(state[2], state[3])

            # An fb edge that changes the pump current ends the interval there.
            if fb1 > self.fb_next and self.pfd != DOWN:
                edge = remaining * max(self.fb_next - fb0, 0.0) / (fb1 - fb0)
                rate = (fb1 - fb0) / remaining
                for _ in range(2):
                    trial = self._advance(edge, current, t)
                    reached = self._sources(trial[2], trial[3])[0]
                    edge = min(max(edge + (self.fb_next - reached) / rate, 0.0), remaining)
                if edge < remaining:
                    state = self._advance(edge, current, t)
                    mon1 = self._sources(state[2], state[3])[1]
                    self.mon_next = self._crossings(mon0, mon1, t, edge, self.mon_next, MONITOR, mon_edges)
                    self._commit(state)
                    fb_edges.append(t + edge)
                    self.fb_next += self._divider
                    if self._silent and t + edge >= PERIOD - SLIP_S:
                        self._silent = False
                    elif self.pfd == UP:
                        self.pfd = IDLE
                        self._reset(pump)
                    else:
                        self.pfd = DOWN
                    t += edge
                    continue
            else:
                self.fb_next = self._crossings(fb0, fb1, t, remaining, self.fb_next, self._divider, fb_edges,
                                               below=PERIOD)
            self.mon_next = self._crossings(mon0, mon1, t, remaining, self.mon_next, MONITOR, mon_edges,
                                            below=PERIOD)
            self._commit(state)
            t = end
            if end == PERIOD:
                self._extra_vco = self._extra_theta = 0.0
                break

    def loop_cycles(self):
        """fb cycles minus reference cycles since the start, continuous in the fb divider's phase."""
        fb = self._sources(self.phase, self.theta)[0]
        return self.fb_count - self.ref_count + 1 - (self.fb_next - fb) / self._divider

    # Lock and sampler set-up

    def start_locked(self, controls, vctrl=None, plate=None, next_fb_s=PERIOD):
        """Place the loop in lock just after a reference edge that met an fb edge.

        vctrl defaults to the lock point and the plate to vctrl. The prescaler takes its locked angle
        and the next fb edge comes next_fb_s after the start of the coming cycle, when the coming
        reference edge is skipped, as its fb edge has already been counted.
        """
        mode = int(controls["mode"])
        self._configure(mode, int(controls["band"]), int(controls["pre_cap"]), int(controls["pre_cur"]),
                        int(controls.get("inj_en", 1)), int(controls["pump_trim"]))
        target = N_BY_MODE[mode] * F_REF
        if vctrl is None:
            vctrl = self.params.vdd / 2
            c0, c1, c2 = self._curve
            for _ in range(30):
                x = vctrl - self.params.vdd / 2
                vctrl -= (c0 + c1 * x + c2 * x * x - target) / (c1 + 2 * c2 * x)
        self.set_filter(vctrl, vctrl if plate is None else plate)
        frequency = self._frequency(vctrl)
        a, b = 2 * math.pi * (2 * self._natural - frequency), 2 * math.pi * self._lock * frequency
        self.theta = math.asin(a / b) if b > 0 and abs(a) <= b else 0.0

        self._source, self.fb_next = None, None
        self._route(mode, int(controls.get("fb_sel", 0)))
        fb = self._sources(self.phase, self.theta)[0]
        self.phase += 2 * (math.floor(fb) + 1 - next_fb_s * frequency / 2 - fb)
        fb, mon = self._sources(self.phase, self.theta)
        self.fb_next = round(fb + next_fb_s * frequency / 2)
        self.mon_next = math.floor(mon) + 1 + self._generator.randrange(MONITOR)
        self.pfd = IDLE
        self._skip_reference = True

    def sample_position(self, trim):
        """Time from the last inj rising edge to latch 1's sample, and the VCO period."""
        params, mode = self.params, self.mode
        vco_period = 1 / max(self._frequency(self.vctrl), 1.0)
        theta = self.theta
        delay = params.phase_centre_s[mode] + params.phase_sign[mode] * vco_period / (2 * math.pi) * (
            theta + (params.phase_gain[mode] - 1) * math.sin(theta))
        return (delay + params.trim_delay_s[trim]) % vco_period, vco_period

    def sampler_miss(self):
        """Distance (s) of the inj edge outside the window at the best trim, negative inside it."""
        trim = self.best_sampler_trim()
        sample, vco_period = self.sample_position(trim)
        centre = vco_period - self.params.window_s / 2
        return abs((sample - centre + vco_period / 2) % vco_period - vco_period / 2) - self.params.window_s / 2

    def best_sampler_trim(self):
        """The trim whose window centre lies nearest the inj edge."""
        def distance(trim):
            sample, vco_period = self.sample_position(trim)
            centre = vco_period - self.params.window_s / 2
            return abs((sample - centre + vco_period / 2) % vco_period - vco_period / 2)
        return min(range(len(self.params.trim_delay_s)), key=distance)


# ----------------------------------------------------------------------------
# Step response and temperature ramp
# ----------------------------------------------------------------------------

def _lock_controls(params, mode, trim, temp):
    cap, code = centre_setting(params, mode, temp)
    return {
        "mode": mode, "band": band_for(params, mode, temp), "pre_cap": cap, "pre_cur": code, "inj_en": 1,
        "pump_trim": trim, "force": 0, "fb_sel": 0, "samp_trim": 4, "pd": 0,
    }


def step_response(params, mode, trim, vctrl, plate, step_s, cycles):
    """fb minus ref (s) at each of cycles reference edges after the reference steps by step_s."""
    plant = Plant(params, mode)
    controls = _lock_controls(params, mode, trim, params.temp)
    plant.start_locked(controls, vctrl, plate, next_fb_s=PERIOD - step_s)
    edges = []
    for n in range(cycles + 2):
        edges += [n * PERIOD + t for t in plant.cycle(controls)["fb_edges"]]
    edges = np.array(edges)
    if edges.size == 0:
        raise ValueError("step_response: no fb edge")
    references = PERIOD * np.arange(1, cycles + 1)
    nearest = np.abs(edges[None, :] - references[:, None]).argmin(axis=1)
    return edges[nearest] - references


def sampler_miss(params, mode, temp=None):
    """Distance (s) of the locked phase outside the sampler's window at the best trim, centred prescaler."""
    temp = params.temp if temp is None else temp
    plant = Plant(params, mode, temp=temp)
    plant.start_locked(_lock_controls(params, mode, TRIM_RESET, temp))
    return plant.sampler_miss()


@dataclass
class RampResult:
    slips:          int
    loop_slips:     int
    prescaler_slips: int
    margin_v:       float
    code_steps:     int
    trim:           int
    band:           int


def ramp_run(params, mode, start_c=COLD, stop_c=HOT, duration_s=10e-3, tracking=True, seed=1, fb_sel=0):
    """Temperature ramp in lock with the band and pump trim held and drift tracking on.

    With fb_sel 1 the loop closes through the bypass divider, which leaves the VCO's own margin to
    the window.
    """
    band = band_for(params, mode, start_c)
    trim = model_trim(params, mode, start_c)
    if trim is None:
        raise ValueError(f"{params.corner} mode {mode}: the gain check fails at {start_c:g} C")
    plant = Plant(params, mode, temp=start_c, seed=seed)
    controls = _lock_controls(params, mode, trim, start_c)
    controls["fb_sel"] = fb_sel
    plant.start_locked(controls)
    controls["samp_trim"] = plant.best_sampler_trim()
    # Early means the sample comes too late after the prescaler edge, so the prescaler's delay
    # must shrink.
    direction = -params.phase_sign[mode]

    low, high = params.window()
    margin = min(plant.vctrl - low, high - plant.vctrl)
    offset = round(plant.loop_cycles())
    turn = math.floor((plant.theta + math.pi) / (2 * math.pi))
    loop_slips = prescaler_slips = steps = 0
    early = late = 0
    cycles = round(duration_s * F_REF)
    for n in range(cycles):
        if n % 64 == 0:
            plant.temp = start_c + (stop_c - start_c) * n / cycles
        out = plant.cycle(controls)
        vctrl = plant.vctrl
        margin = min(margin, vctrl - low, high - vctrl)

        count = plant.loop_cycles()
        if abs(count - offset) > 0.5:
            loop_slips += abs(round(count - offset))
            offset = round(count)
        now = math.floor((plant.theta + math.pi) / (2 * math.pi))
        if now != turn:
            prescaler_slips += abs(now - turn)
            turn = now

        position = n % TRACK_CYCLES
        if position >= TRACK_CYCLES - TRACK_DECISIONS:
            early += out["early"]
            late += out["late"]
        if position == TRACK_CYCLES - 1:
            if tracking and early > TRACK_MAJORITY:
                controls["pre_cur"] = min(max(controls["pre_cur"] + direction, 0), PRE_CODES - 1)
                steps += 1
            elif tracking and late > TRACK_MAJORITY:
                controls["pre_cur"] = min(max(controls["pre_cur"] - direction, 0), PRE_CODES - 1)
                steps += 1
            early = late = 0
    # A loop held at the window's edge leaves a margin of a few 1e-14 V either side of zero.
    margin = round(margin, 9) + 0.0
    return RampResult(loop_slips + prescaler_slips, loop_slips, prescaler_slips, margin, steps, trim, band)


def ramp(params, mode, start_c=COLD, stop_c=HOT, duration_s=10e-3, tracking=True, seed=1):
    """(slips, worst vctrl margin to the window in V) over the ramp."""
    result = ramp_run(params, mode, start_c, stop_c, duration_s, tracking, seed)
    return result.slips, result.margin_v
