"""Model parameters at one corner, fitted from the block measurements."""
import json
import math
from dataclasses import dataclass

import numpy

CORNERS = ("tt", "ss_hot", "ff_cold")
CT_MAX = 27
FT_MAX = 16
N_TAPS = 54
REQUIRED_CT = (0, 1, 2, 13, 14, 25, 26, 27)
KEYS = ("corner", "vdd", "freq_hz", "written_by", "rx_ps", "pair_skew_ps", "path_ps", "tree_ps",
        "pd", "saff_band_ps")
# The two-step TDC's blocks come together or not at all: a file without them (the loop bench's,
# which only tracks from preset codes) fits a model that tracks, and a case that reads the TDC
# stops with BlocksError
TDC_KEYS = ("taps_ps", "snapshot_clock_ps", "vernier")
OPTIONAL_KEYS = ("notes", "model", "taps_fall_ps")

# Timing that no block bench measures, so the model assumes it; a blocks file may set any of
# these under "model"
ASSUMED = {
    "ctl_delay_ps": 250.0,             # REF rising to CLK_CTL rising (div8 and its buffer)
    "code_delay_ps": 300.0,            # CLK_CTL rising to a new code at the lines
    "open_cells_per_period": 2,        # a parallel load of CT opens this many cells a REF period
    "mux_release_periods": 1,          # inv_mux's handshake out of OFF, REF periods
    "pd_pulse_ps": 500.0,              # window_pd's data pulse: the pin delayed by about 0.4 T at 800 MHz
    "tree_fall_less_rise_ps": 0.0,     # the tree bench gives the rising edge only
}


class BlocksError(ValueError):
    """A blocks file that the model cannot use."""


@dataclass(frozen=True)
class Blocks:
    """The model's parameters at one corner; times in ps."""
    corner: str
    vdd: float
    rx_rise_ps: float
    rx_fall_ps: float
    pair_skew_ps: float
    coarse_rise_ps: tuple          # CLK_IN to CLK_OUT at each CT, FT 0, INV 0
    coarse_fall_ps: tuple
    coarse_measured: tuple         # the CT codes measured; the others are interpolated
    fine_rise_ps: tuple            # delay added at each FT over FT 0
    fine_fall_ps: tuple
    fine_ct: int                   # CT of the FT sweep
    leg_rise_ps: tuple             # INV 1 rise less INV 0 fall: (at CT 0, per CT)
    leg_fall_ps: tuple             # INV 1 fall less INV 0 rise: (at CT 0, per CT)
    tree_banks: tuple
    tree_delay_ps: tuple
    tree_jump_ps: tuple            # extra delay with 1, 2, 3 jump loads on
    taps_ps: tuple                 # FBR rising to tap k (None: a file without the TDC)
    taps_fall_ps: tuple            # FBR falling to tap k
    snapshot_clock_ps: float
    vernier_lsb_ps: float
    vernier_zero_ps: float
    pd_offset_ps: float
    pd_window_ps: float
    pd_coarse_window_ps: float
    saff_band_ps: float
    ctl_delay_ps: float
    code_delay_ps: float
    open_cells_per_period: int
    mux_release_periods: int
    pd_pulse_ps: float
    tree_fall_less_rise_ps: float

    @property
    def has_tdc(self):
        return self.taps_ps is not None

    def need_tdc(self, what):
        """Stop a case that reads the two-step TDC on blocks fitted without it."""
        if not self.has_tdc:
            raise BlocksError(f"{what} needs the two-step TDC's blocks ({', '.join(TDC_KEYS)}), "
                              f"which this blocks file leaves out")

    def path(self, ct, ft, inv):
        """CLK_IN to CLK_OUT (rise, fall) at held codes, as path_ps defines them."""
        rise = self.coarse_rise_ps[ct] + self.fine_rise_ps[ft]
        fall = self.coarse_fall_ps[ct] + self.fine_fall_ps[ft]
        if not inv:
            return rise, fall

        # INV 1: CLK_OUT rises from the edge that falls through the lines at INV 0
        leg_rise = self.leg_rise_ps[0] + self.leg_rise_ps[1] * ct
        leg_fall = self.leg_fall_ps[0] + self.leg_fall_ps[1] * ct
        return fall + leg_rise, rise + leg_fall

    def tree(self, banks):
        """CLK_OUT rising to CLK_FB rising with the first `banks` bank loads on."""
        return float(numpy.interp(banks, self.tree_banks, self.tree_delay_ps))

    @property
    def banks_max(self):
        return self.tree_banks[-1]

    @property
    def fine_step_ps(self):
        return self.fine_rise_ps[FT_MAX] / FT_MAX

    @property
    def coarse_step_ps(self):
        return (self.coarse_rise_ps[CT_MAX] - self.coarse_rise_ps[0]) / CT_MAX

    def fine_step_at(self, ft):
        """Local fine step (rising edge) around FT."""
        low, high = (ft - 1, ft) if ft >= FT_MAX else (ft, ft + 1)
        step = self.fine_rise_ps[high] - self.fine_rise_ps[low]
        # a step that runs backwards or nearly so measures nothing: the mean step stands in
        return step if step > 0.25 * self.fine_step_ps else self.fine_step_ps


def number(value, name, low=None, above=None):
    """A finite float, optionally at least `low` or above `above`."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlocksError(f"{name}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise BlocksError(f"{name}: not finite")
    if low is not None and value < low:
        raise BlocksError(f"{name}: {value} is under {low}")
    if above is not None and value <= above:
        raise BlocksError(f"{name}: {value} is not above {above}")
    return value


def integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise BlocksError(f"{name}: {value!r} is not an integer in {low}..{high}")
    return value


def table(raw, name, keys):
    value = raw.get(name)
    if not isinstance(value, dict):
        raise BlocksError(f"{name}: missing or not a table")
    missing = [key for key in keys if key not in value]
    if missing:
        raise BlocksError(f"{name}: missing {', '.join(missing)}")
    return value


def numbers(value, name, length=None, low=None):
    if not isinstance(value, list) or (length is not None and len(value) != length):
        raise BlocksError(f"{name}: not a list of {length or 'some'} numbers")
    return [number(item, f"{name}[{i}]", low=low) for i, item in enumerate(value)]


def increasing(values, name, strict=True):
    for i in range(1, len(values)):
        if values[i] < values[i - 1] or (strict and values[i] == values[i - 1]):
            raise BlocksError(f"{name}: not increasing at {i} ({values[i - 1]} then {values[i]})")


def path_table(entries):
    """{(ct, ft, inv): (rise, fall)} from path_ps."""
    if not isinstance(entries, list) or not entries:
        raise BlocksError("path_ps: missing or empty")
    codes = {}
    for i, entry in enumerate(entries):
        if not isinstance(entry, dict) or set(entry) != {"ct", "ft", "inv", "rise", "fall"}:
            raise BlocksError(f"path_ps[{i}]: needs exactly ct, ft, inv, rise, fall")
        key = (integer(entry["ct"], f"path_ps[{i}].ct", 0, CT_MAX),
               integer(entry["ft"], f"path_ps[{i}].ft", 0, FT_MAX),
               integer(entry["inv"], f"path_ps[{i}].inv", 0, 1))
        if key in codes:
            raise BlocksError(f"path_ps: codes {key} twice")
        codes[key] = (number(entry["rise"], f"path_ps[{i}].rise", above=0.0),
                      number(entry["fall"], f"path_ps[{i}].fall", above=0.0))
    return codes


def fit_coarse(codes):
    measured = sorted(ct for (ct, ft, inv) in codes if ft == 0 and inv == 0)
    missing = [ct for ct in REQUIRED_CT if ct not in measured]
    if missing:
        raise BlocksError(f"path_ps: no FT 0 INV 0 entry at CT {missing}")
    rise = [codes[(ct, 0, 0)][0] for ct in measured]
    fall = [codes[(ct, 0, 0)][1] for ct in measured]
    increasing(rise, "path_ps rise against CT")
    increasing(fall, "path_ps fall against CT")

    # Interpolate the codes not measured
    every = numpy.arange(CT_MAX + 1)
    return (tuple(float(x) for x in numpy.interp(every, measured, rise)),
            tuple(float(x) for x in numpy.interp(every, measured, fall)), tuple(measured))


def fit_fine(codes):
    sweeps = sorted({ct for (ct, ft, inv) in codes
                     if inv == 0 and all((ct, f, 0) in codes for f in range(FT_MAX + 1))})
    if not sweeps:
        raise BlocksError("path_ps: no CT with every FT 0..16 at INV 0")
    ct = sweeps[0]
    rise = [codes[(ct, ft, 0)][0] - codes[(ct, 0, 0)][0] for ft in range(FT_MAX + 1)]
    fall = [codes[(ct, ft, 0)][1] - codes[(ct, 0, 0)][1] for ft in range(FT_MAX + 1)]
    if rise[FT_MAX] <= 0.0 or fall[FT_MAX] <= 0.0:
        raise BlocksError("path_ps: the fine sweep spans no delay")
    # A step of the line may run backwards by part of a step (the rising edge's FT 15 to 16 at
    # ss_hot read -4.3 ps against a 20 ps mean step): the model keeps it, as the loop sees it.
    # A step back by half the mean step or more is a broken sweep.
    for name, values in (("rise", rise), ("fall", fall)):
        mean = values[FT_MAX] / FT_MAX
        for ft in range(1, FT_MAX + 1):
            if values[ft] - values[ft - 1] <= -0.5 * mean:
                raise BlocksError(f"path_ps {name} against FT: {values[ft] - values[ft - 1]:.1f} ps from FT "
                                  f"{ft - 1} to {ft}, against a mean step of {mean:.1f} ps")
    return tuple(rise), tuple(fall), ct


def fit_legs(codes, fine_ct):
    """INV 1 against INV 0, per edge, linear in CT through the FT 0 entries."""
    for ct in sorted({0, fine_ct}):
        if (ct, 0, 1) not in codes:
            raise BlocksError(f"path_ps: no INV 1 entry at CT {ct} FT 0")
    cts = sorted(ct for (ct, ft, inv) in codes if ft == 0 and inv == 1 and (ct, 0, 0) in codes)
    rise = [codes[(ct, 0, 1)][0] - codes[(ct, 0, 0)][1] for ct in cts]
    fall = [codes[(ct, 0, 1)][1] - codes[(ct, 0, 0)][0] for ct in cts]
    if len(cts) == 1:
        return (rise[0], 0.0), (fall[0], 0.0)
    slope_rise, at_zero_rise = numpy.polyfit(cts, rise, 1)
    slope_fall, at_zero_fall = numpy.polyfit(cts, fall, 1)
    return (float(at_zero_rise), float(slope_rise)), (float(at_zero_fall), float(slope_fall))


def fit_tree(raw):
    tree = table(raw, "tree_ps", ("bank_counts", "delay", "jump"))
    counts = tree["bank_counts"]
    if not isinstance(counts, list) or not counts:
        raise BlocksError("tree_ps.bank_counts: not a list of counts")
    counts = [integer(count, f"tree_ps.bank_counts[{i}]", 0, 4096) for i, count in enumerate(counts)]
    delay = numbers(tree["delay"], "tree_ps.delay", length=len(counts), low=0.0)
    increasing(counts, "tree_ps.bank_counts")
    jump = numbers(tree["jump"], "tree_ps.jump", length=3, low=0.0)
    increasing(jump, "tree_ps.jump", strict=False)
    return tuple(counts), tuple(delay), tuple(jump)


def fit(raw):
    """Blocks from the block-measurement dict of one corner."""
    if not isinstance(raw, dict):
        raise BlocksError("blocks: not a table")
    missing = [key for key in KEYS if key not in raw]
    if missing:
        raise BlocksError(f"blocks: missing {', '.join(missing)}")
    tdc = [key for key in TDC_KEYS if key in raw]
    if tdc and len(tdc) < len(TDC_KEYS):
        raise BlocksError(f"blocks: the TDC's keys come together; missing "
                          f"{', '.join(key for key in TDC_KEYS if key not in raw)}")
    if not tdc and "taps_fall_ps" in raw:
        raise BlocksError("blocks: taps_fall_ps without the TDC's keys")
    unknown = [key for key in raw if key not in KEYS + TDC_KEYS + OPTIONAL_KEYS]
    if unknown:
        raise BlocksError(f"blocks: unknown keys {', '.join(unknown)}")
    if raw["corner"] not in CORNERS:
        raise BlocksError(f"corner: {raw['corner']!r} is not one of {', '.join(CORNERS)}")
    if not isinstance(raw["written_by"], str) or not raw["written_by"]:
        raise BlocksError("written_by: not a name")
    number(raw["freq_hz"], "freq_hz", above=0.0)

    rx = table(raw, "rx_ps", ("rise", "fall"))
    codes = path_table(raw["path_ps"])
    coarse_rise, coarse_fall, measured = fit_coarse(codes)
    fine_rise, fine_fall, fine_ct = fit_fine(codes)
    leg_rise, leg_fall = fit_legs(codes, fine_ct)
    banks, tree_delay, jump = fit_tree(raw)

    taps = taps_fall = snapshot_clock = lsb = zero = None
    if tdc:
        taps = tuple(numbers(raw["taps_ps"], "taps_ps", length=N_TAPS))
        increasing(taps, "taps_ps")
        taps_fall = taps
        if "taps_fall_ps" in raw:
            taps_fall = tuple(numbers(raw["taps_fall_ps"], "taps_fall_ps", length=N_TAPS))
            increasing(taps_fall, "taps_fall_ps")
        snapshot_clock = number(raw["snapshot_clock_ps"], "snapshot_clock_ps")
        vernier = table(raw, "vernier", ("lsb_ps", "zero_ps"))
        lsb = number(vernier["lsb_ps"], "vernier.lsb_ps", above=0.0)
        zero = number(vernier["zero_ps"], "vernier.zero_ps")
    pd = table(raw, "pd", ("offset_ps", "window_ps", "coarse_window_ps"))
    # A window at or under zero is a measurement too: the two fine flops' thresholds have crossed
    # (a detector with too little delay between them), and between them fe and fl both read 1,
    # which the detector's equations give (analog.py) and the controller must meet.
    window = number(pd["window_ps"], "pd.window_ps")
    coarse_window = number(pd["coarse_window_ps"], "pd.coarse_window_ps", above=window)

    assumed = dict(ASSUMED)
    overrides = raw.get("model", {})
    if not isinstance(overrides, dict) or any(key not in ASSUMED for key in overrides):
        raise BlocksError(f"model: only {', '.join(ASSUMED)}")
    assumed.update(overrides)
    for key in ("ctl_delay_ps", "code_delay_ps", "pd_pulse_ps"):
        number(assumed[key], f"model.{key}", above=0.0)
    number(assumed["tree_fall_less_rise_ps"], "model.tree_fall_less_rise_ps")
    integer(assumed["open_cells_per_period"], "model.open_cells_per_period", 1, CT_MAX)
    integer(assumed["mux_release_periods"], "model.mux_release_periods", 0, 8)

    return Blocks(
        corner=raw["corner"],
        vdd=number(raw["vdd"], "vdd", above=0.0),
        rx_rise_ps=number(rx["rise"], "rx_ps.rise", above=0.0),
        rx_fall_ps=number(rx["fall"], "rx_ps.fall", above=0.0),
        pair_skew_ps=number(raw["pair_skew_ps"], "pair_skew_ps"),
        coarse_rise_ps=coarse_rise, coarse_fall_ps=coarse_fall, coarse_measured=measured,
        fine_rise_ps=fine_rise, fine_fall_ps=fine_fall, fine_ct=fine_ct,
        leg_rise_ps=leg_rise, leg_fall_ps=leg_fall,
        tree_banks=banks, tree_delay_ps=tree_delay, tree_jump_ps=jump,
        taps_ps=taps, taps_fall_ps=taps_fall, snapshot_clock_ps=snapshot_clock,
        vernier_lsb_ps=lsb, vernier_zero_ps=zero,
        pd_offset_ps=number(pd["offset_ps"], "pd.offset_ps"),
        pd_window_ps=window,
        pd_coarse_window_ps=coarse_window,
        saff_band_ps=number(raw["saff_band_ps"], "saff_band_ps", low=0.0),
        ctl_delay_ps=float(assumed["ctl_delay_ps"]),
        code_delay_ps=float(assumed["code_delay_ps"]),
        open_cells_per_period=assumed["open_cells_per_period"],
        mux_release_periods=assumed["mux_release_periods"],
        pd_pulse_ps=float(assumed["pd_pulse_ps"]),
        tree_fall_less_rise_ps=float(assumed["tree_fall_less_rise_ps"]),
    )


def load(path):
    """Blocks from a blocks JSON file; a missing or garbled file raises BlocksError."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise BlocksError(f"{path}: {error}") from error
    return fit(raw)


def describe(blocks):
    """One line a figure, for a progress report."""
    vernier = (f"Vernier LSB {blocks.vernier_lsb_ps:.2f} ps" if blocks.has_tdc
               else "no TDC blocks (tracking only)")
    return (f"{blocks.corner}: coarse step {blocks.coarse_step_ps:.1f} ps, fine step "
            f"{blocks.fine_step_ps:.2f} ps, {vernier}, tree "
            f"{blocks.tree_delay_ps[0]:.0f} to {blocks.tree_delay_ps[-1]:.0f} ps over "
            f"{blocks.tree_banks[0]} to {blocks.tree_banks[-1]} banks")


