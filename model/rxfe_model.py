"""Receiver model"""

import dataclasses
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402
from figures import BadData  # noqa: E402

F_LO = 2.44e9
F_RF = 2.46e9
F_IF = F_RF - F_LO
SOURCE_OHMS = 50.0

# Second tones of the mixer and LNA decks
MIXER_TONE_TWO = 2.47e9
LNA_TONE_TWO = 2.48e9

# Mismatch of sg13_lv_nmos, from the kit's sg13g2_moslv_mismatch.lib (delvto, factuo, dw, dl)
NMOS_VTH_V_UM = 3.9e-3
NMOS_MOBILITY_UM = 0.005
NMOS_WIDTH_UM = 0.004
NMOS_LENGTH_UM = 0.002

# Mismatch of rppd, from the r3_cmc card in the kit's resistors_mod_mismatch.lib (smm_rsh, smm_w, smm_l)
RPPD_SHEET_PCT_UM = 1.5
RPPD_WIDTH_UM15 = 0.01
RPPD_LENGTH_UM15 = 0.01


@dataclasses.dataclass
class Device:
    width_um: float
    length_um: float
    multiplier: float = 1.0

    @property
    def area(self):
        return self.multiplier * self.width_um * self.length_um

    @property
    def weight(self):
        return self.multiplier * self.width_um / self.length_um


@dataclasses.dataclass
class Blocks:
    """Parameters of the receiver at one corner, each taken from a block run at that corner.

    The conversion gain is |A_lna| k_mix |A_bb(f_IF)|. A_lna is v(lna_p - lna_n) / v(rfin) at the tone
    with the LO static, so the mixer loads the LNA as a static switch pair. The running mixer loads the
    tank differently and sends the IF held on its capacitors back up to the LNA output, so k_mix carries
    that difference: the mixer block is driven by the LNA's own differential Norton equivalent (current
    per volt at rfin and output admittance, L_D from the coil model), and k_mix is the IF amplitude with
    the LO running over the LNA-output amplitude that the same drive gives with the LO static.
    A_bb(f) = A_0 / |1 + j f / f_p| is the baseband amplifier from its midband gain and pole.
    """

    lna_gain: float
    rfin_from_source: float
    lna_from_source: float
    lna_added_psd: float
    imbalance_db: float
    phase_error_deg: float
    mixer_factor: float
    baseband_midband: float
    baseband_pole_hz: float
    pair_gain: float
    baseband_psd: float
    load_drop: float
    pair: tuple
    loads: tuple
    mixer_iip3: float
    baseband_iip3: float
    pair_gm_over_id: float
    lna_iip3: float = None
    tails: tuple = ()
    tail_ohms: float = 0.0
    tail_current: float = 0.0
    tail_gm_over_id: float = 0.0
    sources: tuple = ()
    source_drop: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise BadData(f"block parameter {field.name} is {value}")
        for name in ("lna_gain", "rfin_from_source", "lna_from_source", "mixer_factor", "baseband_midband",
                     "baseband_pole_hz", "pair_gain", "lna_iip3", "mixer_iip3", "baseband_iip3", "pair_gm_over_id"):
            if getattr(self, name) is not None and getattr(self, name) <= 0:
                raise BadData(f"block parameter {name} is {getattr(self, name)}, not positive")
        if len(self.pair) != 2 or len(self.loads) != 2 or not all(self.pair) or not all(self.loads):
            raise BadData("the baseband pair and loads need devices on both sides")
        if self.tails and min(self.tail_ohms, self.tail_current, self.tail_gm_over_id) <= 0:
            raise BadData("the baseband tail devices need a positive transimpedance, current and gm/Id")
        if self.sources and self.source_drop <= 0:
            raise BadData("the baseband source resistors need a positive DC drop")


def baseband_gain(blocks, frequency):
    return blocks.baseband_midband / math.hypot(1, frequency / blocks.baseband_pole_hz)


def conversion_gain(blocks):
    return blocks.lna_gain * blocks.mixer_factor * baseband_gain(blocks, F_IF)


def noise_factor(blocks):
    """DSB noise factor, an estimate: the source reaches the baseband from both sidebands."""
    gain = blocks.mixer_factor * baseband_gain(blocks, F_IF)
    return figures.dsb_noise_factor(blocks.lna_from_source, blocks.lna_added_psd, blocks.baseband_psd, gain, SOURCE_OHMS)


def side_sigmas(devices):
    """Sigma of threshold (V) and of current factor (relative) of parallel pair devices, weighted by W / L."""
    total = sum(device.weight for device in devices)
    threshold = beta = 0.0
    for device in devices:
        share = device.weight / total
        threshold += (share * NMOS_VTH_V_UM / math.sqrt(device.area)) ** 2
        beta += share ** 2 * ((NMOS_MOBILITY_UM / math.sqrt(device.area)) ** 2
                              + (NMOS_WIDTH_UM / device.width_um) ** 2 + (NMOS_LENGTH_UM / device.length_um) ** 2)
    return math.sqrt(threshold), math.sqrt(beta)


def load_sigma(resistors):
    """Relative sigma of parallel rppd loads: sheet, width and length draws of the r3_cmc model."""
    total = sum(resistor.weight for resistor in resistors)
    variance = 0.0
    for resistor in resistors:
        each = ((0.01 * RPPD_SHEET_PCT_UM / math.sqrt(resistor.area)) ** 2
                + (RPPD_WIDTH_UM15 / math.sqrt(resistor.multiplier * resistor.length_um) / resistor.width_um) ** 2
                + (RPPD_LENGTH_UM15 / math.sqrt(resistor.multiplier * resistor.width_um) / resistor.length_um) ** 2)
        variance += (resistor.weight / total) ** 2 * each
    return math.sqrt(variance)


def offset_sigma(blocks):
    """Sigma of the differential output offset (V).

    A pair threshold reaches the output through the gain from the gates, and a pair current factor through
    the same gain over the pair's gm/Id. A load adds its own mismatch times the drop. Each tail device's
    current mismatch reaches the output through the transimpedance from its tail node. A source resistor's
    mismatch times its drop acts as a threshold of its side. The mixer and the LNA are coupled through
    capacitors, so only the baseband amplifier adds offset.
    """
    thresholds, betas = zip(*(side_sigmas(side) for side in blocks.pair))
    loads = [load_sigma(side) for side in blocks.loads]
    referred = blocks.pair_gain ** 2 * sum(value ** 2 for value in thresholds)
    factors = (blocks.pair_gain / blocks.pair_gm_over_id) ** 2 * sum(value ** 2 for value in betas)
    relative = blocks.load_drop ** 2 * sum(value ** 2 for value in loads)
    tails = 0.0
    for device in blocks.tails:
        threshold, beta = side_sigmas((device,))
        current = blocks.tail_current * math.hypot(blocks.tail_gm_over_id * threshold, beta)
        tails += (blocks.tail_ohms * current) ** 2
    sources = sum((blocks.pair_gain * blocks.source_drop * load_sigma((resistor,))) ** 2 for resistor in blocks.sources)
    return math.sqrt(referred + factors + relative + tails + sources)


def iip3_volts(blocks):
    """Input intercept amplitude at rfin, each block's intercept referred through the gain ahead of it, in phase."""
    if blocks.lna_iip3 is None:
        raise BadData("the intercept needs the LNA's third-order products, which this run left out")
    ahead_of_baseband = blocks.lna_gain * blocks.mixer_factor
    inverse = (1 / blocks.lna_iip3 ** 2 + (blocks.lna_gain / blocks.mixer_iip3) ** 2
               + (ahead_of_baseband / blocks.baseband_iip3) ** 2)
    return 1 / math.sqrt(inverse)


def available_dbm(blocks, rfin_amplitude):
    source = rfin_amplitude / blocks.rfin_from_source
    return 10 * math.log10(source ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def model_figures(blocks):
    found = {"cg_db": 20 * math.log10(conversion_gain(blocks)),
             "nf_dsb_db": 10 * math.log10(noise_factor(blocks)),
             "imbalance_db": blocks.imbalance_db,
             "phase_error_deg": blocks.phase_error_deg,
             "offset_sigma_mv": 1e3 * offset_sigma(blocks)}
    if blocks.lna_iip3 is not None:
        found["iip3_dbm"] = available_dbm(blocks, iip3_volts(blocks))
    return found


def block_figures(blocks):
    """The block parameters in the units that a designer reads."""
    found = {"lna_gain_db": 20 * math.log10(blocks.lna_gain),
             "mixer_factor_db": 20 * math.log10(blocks.mixer_factor),
             "baseband_midband_db": 20 * math.log10(blocks.baseband_midband),
             "baseband_pole_mhz": blocks.baseband_pole_hz / 1e6,
             "baseband_gain_db": 20 * math.log10(baseband_gain(blocks, F_IF)),
             "pair_gain_db": 20 * math.log10(blocks.pair_gain),
             "load_drop_mv": 1e3 * blocks.load_drop,
             "mixer_iip3_dbm": available_dbm(blocks, blocks.mixer_iip3 / blocks.lna_gain),
             "baseband_iip3_dbm": available_dbm(blocks, blocks.baseband_iip3 / (blocks.lna_gain * blocks.mixer_factor))}
    if blocks.lna_iip3 is not None:
        found["lna_iip3_dbm"] = available_dbm(blocks, blocks.lna_iip3)
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise BadData(f"can't read the number {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale[match[2]]


def baseband_devices(text, cell="bb_amp"):
    """Pair instances (drain on out_p or out_n), rppd loads (from vdd to an output), tail devices (NMOS with the
    drain on a pair source) and source resistors (rppd from one pair source to a net that is not one) of the
    baseband amplifier."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", text)
    if not body:
        raise BadData(f"the netlist holds no subcircuit {cell}")
    pair, loads = {"out_p": [], "out_n": []}, {"out_p": [], "out_n": []}
    sources, others = set(), []
    for line in body[1].replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        settings = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
        if len(nodes) < 4 or "w" not in settings or "l" not in settings:
            continue
        model = nodes[-1].lower()
        size = Device(spice_number(settings["w"]) * 1e6, spice_number(settings["l"]) * 1e6,
                      spice_number(settings.get("m", "1")))
        if "nmos" in model and nodes[0] in pair:
            pair[nodes[0]].append(size)
            sources.add(nodes[2])
        elif model == "rppd" and "vdd" in nodes[:2]:
            other = nodes[1] if nodes[0] == "vdd" else nodes[0]
            if other in loads:
                loads[other].append(size)
        else:
            others.append((nodes[0], model, size, nodes[1]))
    for name, found in (("pair device", pair), ("rppd load", loads)):
        for side, devices in found.items():
            if not devices:
                raise BadData(f"no {name} on {side} in {cell}")
    tails = tuple(size for drain, model, size, _ in others if "nmos" in model and drain in sources)
    resistors = tuple(size for drain, model, size, other in others
                      if model == "rppd" and (drain in sources) != (other in sources))
    return ((tuple(pair["out_p"]), tuple(pair["out_n"])), (tuple(loads["out_p"]), tuple(loads["out_n"])), tails,
            resistors)


def from_runs(folder, netlist, with_lna=True):
    """Blocks from the files that the block decks wrote in folder, and the pair and loads from the netlist.

    Without the LNA's two-tone run the blocks hold no LNA intercept, and the model gives no IIP3.
    """
    folder = Path(folder)
    static = figures.read_values(folder / "cascade.txt")
    mixer = figures.read_values(folder / "mixer.txt")
    supply = Path(netlist)
    if not supply.is_file():
        raise BadData(f"{netlist}: no such file")
    pair, loads, tails, resistors = baseband_devices(supply.read_text(errors="replace"))
    source_drop = 0.0
    if resistors:
        if "source_drop" not in static:
            raise BadData(f"{folder / 'cascade.txt'} gives no source_drop for the baseband source resistors")
        source_drop = static["source_drop"]

    # Read the LNA balance over the band
    band = figures.read_table(folder / "lna_band.txt")
    balance = figures.balance(figures.column(band, "frequency").real, figures.column(band, "lna_p"),
                              figures.column(band, "lna_n"), 2.40e9, 2.48e9)

    # Fit the baseband midband gain and pole
    sweep = figures.read_table(folder / "baseband_sweep.txt")
    midband, pole = figures.midband_and_pole(figures.column(sweep, "frequency").real, figures.column(sweep, "baseband"))
    pair_gain = float(max(abs(figures.column(sweep, "pair"))))

    # Take the mixer factor and the mixer's own third-order products
    tran = figures.read_table(folder / "mixer_tran.txt")
    time = figures.column(tran, "time").real
    factor = figures.mixer_factor(mixer, tran, F_LO, F_RF)["mixer_factor"]
    second = MIXER_TONE_TWO - F_LO
    at_if = figures.two_tone(time, figures.column(tran, "if"), F_IF, second)
    at_bb = figures.two_tone(time, figures.column(tran, "bb"), F_IF, second)
    static_lna = abs(complex(mixer["static_lna_re"], mixer["static_lna_im"]))
    mixer_iip3 = figures.intercept({"one": static_lna, "two": static_lna}, at_if)

    # Take out of the baseband products what the mixer's own products carry through
    transfer = figures.read_table(folder / "mixer_baseband.txt")
    frequency, through = figures.column(transfer, "frequency").real, figures.column(transfer, "baseband")
    own = dict(at_bb)
    for key, product in (("lower", 2 * F_IF - second), ("upper", 2 * second - F_IF)):
        own[key] = at_bb[key] - figures.at_frequency(frequency, through, product) * at_if[key]
    baseband_iip3 = figures.intercept(at_if, own)

    # Take the LNA's third-order products at its own output
    lna_iip3 = None
    if with_lna:
        tones = figures.read_table(folder / "lna_tones.txt")
        time = figures.column(tones, "time").real
        lna_iip3 = figures.intercept(figures.two_tone(time, figures.column(tones, "rfin"), F_RF, LNA_TONE_TWO),
                                     figures.two_tone(time, figures.column(tones, "lna"), F_RF, LNA_TONE_TWO))

    return Blocks(
        lna_gain=static["lna_ratio"], rfin_from_source=static["rfin_from_source"],
        lna_from_source=static["lna_from_source"], lna_added_psd=static["lna_added_psd"],
        imbalance_db=balance["imbalance_db"], phase_error_deg=balance["phase_error_deg"],
        mixer_factor=factor, baseband_midband=midband, baseband_pole_hz=pole, pair_gain=pair_gain,
        baseband_psd=(static["baseband_psd_a"] + static["baseband_psd_b"]) / 2,
        load_drop=static["supply_volts"] - static["bb_common"], pair=pair, loads=loads,
        mixer_iip3=mixer_iip3, baseband_iip3=baseband_iip3, lna_iip3=lna_iip3,
        pair_gm_over_id=static["pair_gm_over_id"], tails=tails, tail_ohms=static["tail_ohms"],
        tail_current=static["tail_current"], tail_gm_over_id=static["tail_gm_over_id"],
        sources=resistors, source_drop=source_drop)
