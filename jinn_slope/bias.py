# Bias loop: A1, its output stage, start-up, READY, VCAS and the comparator bias copies
import math

from jinn_slope import solver
from jinn_slope.array import diode
from jinn_slope.comparator import IBIAS_A, TYPICAL, ModelError
from jinn_slope.feed import thermal
from jinn_slope.tables import TableError

CELL = "ss_bias"

# Choices of the design, each kept once. Devices are (W, L, fingers) in um.
LOGIC_P = (0.5, 0.5, 1)
LOGIC_N = (0.5, 0.6, 1)
ENABLE = (1.0, 0.6, 1)
CASCODE_N = (1.0, 2.0, 1)
CASCODE_P = (0.5, 2.0, 1)
PULL_UP = (0.5, 40.0, 1)
SENSE_DIODE = (1.0, 5.0, 1)

# A copy of a quarter pass unit feeds NB.
COPY = (0.5, 20.0, 1)

# A1's tail is a quarter pass unit too. The small tail keeps gm1, and with it the compensation at X1,
# small, and the boost slews X1 during the start-up.
TAIL = (0.5, 20.0, 1)

# PB2 and the comparator copies are short, because a long copy draws its channel charge out of the
# node under its cascode when PB2 falls at start-up, and takes that node below VSS.
PB2_DIODE = (1.0, 4.0, 1)

# The pass-gate diode is three pass units, so A1's output stage carries three unit currents. The
# output device then sits deeper in strong inversion, which lowers the gain after X1, and the pass-gate
# pole moves up.
DIODE_UNITS = 3

# The output device sits in strong inversion, so the gain after A1's first stage (its gm/ID
# times VREF) stays low and the compensation at X1 stays small. At 40 um it leaves saturation at the hot
# corners, which spreads the crossover and lengthens READY.
OUTPUT = (1.0, 20.0, 1)

# The loads are stacks of four 1 by 20 um devices, so their share of the offset stays low with a small
# pair. Their mirror pole sits just above the crossover, and the phase margin pays for it. In a stack of two
# 1 by 40 um devices the kit's model throws the node between them to 7 V for 0.1 us as DA rises at
# ff, -40 C, which the device-limit check flags, so the stack is made of shorter devices.
LOAD = (1.0, 20.0, 1)
LOAD_STACK = 4
LOAD_TABLE_L_UM = 40.0

# Start-up: a current from an NMOS on VCAS charges X1 into a replica of the output device at the output
# device's length, which caps the string current below its final value. VCAS follows the NMOS threshold,
# so the cap moves much less over the corners than a PMOS pull-up from VDDL would.
START_MIRROR = (1.0, 2.0, 1)
START_COPIES = range(1, 5)
START_CASCODE = (2.0, 1.0, 1)
START_REFERENCE_W_UM = 0.5
START_REFERENCE_LENGTHS_UM = (2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0, 20.0, 40.0)
REPLICA_FINGER_UM = 2.5
REPLICA_FINGERS = 1
START_LEVEL = 0.95

# A1's tail is boosted by a copy of a second VCAS reference until the READY sense trips, so A1 slews
# X1 the rest of the way after the start-up has let go.
BOOST_REFERENCE = (1.0, 5.0, 1)

# The boost mirror is 1 to 1, so its current is the reference's alone. Its devices keep the W / L of a
# pass unit at a quarter of the length, because a weaker diode lets the reference pull BD down to about
# 0.2 V when EN rises, 3.4 V under VDD at fs, -40 C.
BOOST = (0.5, 5.0, 1)

# READY: once the sense trips, a long NMOS on NB runs an NMOS capacitor down from VDDL, and READY rises
# as it passes the inverter's threshold, taken as VDDL / 2. The sink carries about a sixteenth of NB, so
# the capacitor stays small.
DELAY_SINK = (0.5, 40.0, 1)
DELAY_FINGER_UM = 2.5
DELAY_L_UM = 5.0
DELAY_FINGERS = range(1, 61)
SETTLE_MV = 1.0

# READY is sized for a quarter of the settling row. Sized for the whole row, one of the 40 mismatch
# samples at tt was still 1.6 mV short 2 us after READY, because its load mirror's slow pole-zero tail
# outlasts the crossover's time constant.
READY_SETTLE_MV = 0.25
RELEASE_US = 2.0

PAIR_L_UM = 10.0
PAIR_FINGER_UM = 5.0
PAIR_FINGERS = range(1, 9)

# Compensation at X1: a square cap_cmim over the loop's devices, its plate and the spacing around it
# within the loop's share of MIM, then NMOS capacitor fingers beside it if the plate alone falls short.
MIM_SHARE_UM2 = 1300.0
MIM_SPACING_UM = 0.6
MIM_STEP_UM = 0.1
MIM_SMALLEST_UM = 5.0
COMPENSATION_L_UM = 5.0
COMPENSATION_FINGER_UM = 2.5
COMPENSATION_FINGERS = range(0, 81)

# Gate area of the loop's MOS devices, the plan's 1,300 of 30,000 um2 of the block
GATE_SHARE_OF_AREA = 1300.0 / 30000.0
BIAS_COPY_W_UM = 0.5
BIAS_COPY_LENGTHS_UM = (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)

# VCAS clamp: PMOS and NMOS composite diodes, each a stack of two devices with one gate
CLAMP_P = (0.3, 40.0, 1)
CLAMP_N = (0.5, 10.0, 1)
CLAMP_STACK = 2
CLAMP_TABLE_FINGER_UM = 0.5

# Targets
OFFSET_SHARE_OF_VREF = 0.005

# The offset model read 7 % low against 40 mismatch samples in ngspice, so the pair is sized for
# 90 % of the offset budget.
OFFSET_MODEL_MARGIN = 0.9
VCAS_WINDOW_V = (0.95, 1.65)

# The model reads within a few degrees of ngspice for this loop. Each 5 degrees over 50 costs about
# 150 um2 of NMOS capacitor beside the MIM, and READY waits for the slower crossover.
PHASE_MARGIN_DEG = 50.0
START_RELEASE = 0.3
READY_THRESHOLD = 0.5
LOOP_SHARE_OF_BUDGET = 0.23
COPIES = 4

ITERATIONS = 60
SETTLED_V = 1e-6

FIGURES = {
    "top_err_mv": ("mV", 0.5, "abs"),
    "tap1_mv": ("mV", 0.5, "abs"),
    "tap2_mv": ("mV", 0.5, "abs"),
    "tap3_mv": ("mV", 0.5, "abs"),
    "idd_on_ua": ("uA", 10.0, "pct"),
    "vcas_v": ("V", 0.08, "abs"),
    "ready_us": ("us", 30.0, "pct"),
    "settle_mv": ("mV", 1.0, "abs"),
}
AC_FIGURES = {
    "gain_db": ("dB", 6.0, "abs"),
    "pm_deg": ("deg", 10.0, "abs"),
}
SIGMA_FIGURES = {"top_sigma_mv": ("mV", 30.0, "pct")}


class BiasError(Exception):
    pass


def device(size, fingers=None):
    """Netlist size of a device of the given (W, L, fingers), or of that many fingers of W each."""
    width, length, count = size
    if fingers:
        return {"w_um": width * fingers, "l_um": length, "ng": fingers}
    return {"w_um": width, "l_um": length, "ng": count}


def point(tables, corner, kind, size, vds, vsb=0.0, **request):
    """Table point of one finger of a device, with vds and vsb clipped to the tables' grid."""
    width, length, count = size
    finger = width / count
    return tables.point(kind, corner.process, corner.temp, length, max(vds, 0.1), vsb_v=max(vsb, 0.0),
                        w_um=finger, **request)


def current(tables, corner, kind, size, vgs, vds, vsb=0.0):
    return point(tables, corner, kind, size, vds, vsb, vgs=vgs)["id_w"] * size[0]


def clamp_stack_point(tables, corner, kind, amps, vsb):
    """VGS of one composite clamp diode carrying amps, a stack of CLAMP_STACK devices with one gate.

    The stack is taken as one device CLAMP_STACK times longer, read at the tables' longest L with its
    current density scaled to match, and at the 0.5 um finger where the device is narrower.
    """
    width, length, _ = CLAMP_P if kind == "pmos" else CLAMP_N
    density = amps * CLAMP_STACK / width
    finger = max(width, CLAMP_TABLE_FINGER_UM)
    vgs = 0.6
    for _ in range(ITERATIONS):
        found = tables.point(kind, corner.process, corner.temp, length, max(vgs, 0.1), vsb_v=vsb, w_um=finger,
                             id_w=density)
        if abs(found["vgs"] - vgs) < SETTLED_V:
            return found["vgs"]
        vgs = found["vgs"]
    raise ModelError(f"{CELL} {corner.name}: a VCAS clamp diode does not settle")


def clamp(tables, corner, vdd):
    """VCAS and the clamp's current at supply vdd, from the stack of four composite diodes."""
    def drop(amps):
        lower = clamp_stack_point(tables, corner, "nmos", amps, 0.0)
        upper = clamp_stack_point(tables, corner, "nmos", amps, lower)
        top = clamp_stack_point(tables, corner, "pmos", amps, 0.0)
        bottom = clamp_stack_point(tables, corner, "pmos", amps, top)
        return lower + upper, lower + upper + top + bottom

    low, high = math.log(1e-13), math.log(1e-6)
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        try:
            _, total = drop(math.exp(middle))
        except TableError:
            low = middle
            continue
        if total > vdd:
            high = middle
        else:
            low = middle
    amps = math.exp((low + high) / 2)
    vcas, total = drop(amps)
    if abs(total - vdd) > 0.01:
        raise ModelError(f"{CELL} {corner.name}: the VCAS clamp has no point in the tables at a supply of {vdd:g} V")
    return vcas, amps


class Loop:
    """Operating point and small-signal figures of the bias loop at one corner."""

    def __init__(self, tables, sizing, bias, corner, string_ohm):
        self.tables, self.corner, self.bias = tables, corner, bias
        feed = sizing["feed"]
        self.units = feed["pass_units"]
        self.unit = (feed["pmos"]["w_um"], feed["pmos"]["l_um"], 1)
        self.cascode = (feed["pmos_cascode"]["w_um"], feed["pmos_cascode"]["l_um"], 1)
        self.ohm = string_ohm
        self.reference = corner.vref / string_ohm
        self.vcas, self.clamp_a = clamp(tables, corner, corner.vdd)

        # pass gate from one unit at its drain under the cascode
        unit_current = self.reference / self.units
        source = self.vcas + diode(tables, corner, self.cascode[1], self.cascode[0], unit_current,
                                   vsb=0.0, device="pmos")["vgs"]
        self.pass_vsd = max(corner.vdd - source, 0.1)
        self.pass_point = point(tables, corner, "pmos", self.unit, self.pass_vsd, id_w=unit_current / self.unit[0])
        self.vsg = self.pass_point["vgs"]

        # currents copied from the pass gate and from PB2
        self.output_a = current(tables, corner, "pmos", self.unit, self.vsg, self.vsg) * DIODE_UNITS
        self.nb_a = current(tables, corner, "pmos", COPY, self.vsg, 1.0)
        self.tail_a = current(tables, corner, "pmos", size_of(bias["tail"]), self.vsg, 1.0)
        self.pb2_vsg = diode(tables, corner, PB2_DIODE[1], PB2_DIODE[0], self.nb_a, device="pmos")["vgs"]
        self.copy_a = current(tables, corner, "pmos", size_of(bias["bias_copy"]), self.pb2_vsg, 1.0)
        self.pull_up_a = current(tables, corner, "pmos", PULL_UP, corner.vddl, corner.vddl / 2)

    def pair(self, size=None):
        """Pair point at half the tail, with its source found from its own VSG and body."""
        size = size or size_of(self.bias["pair"])
        half = self.tail_a / 2
        source = self.corner.vref + 1.0
        for _ in range(ITERATIONS):
            found = point(self.tables, self.corner, "pmos", size, source - 0.8, self.corner.vdd - source,
                          id_w=half / size[0])
            moved = self.corner.vref + found["vgs"]
            if abs(moved - source) < SETTLED_V:
                return found, moved
            source = moved
        raise ModelError(f"{CELL} {self.corner.name}: A1's pair does not settle")

    def load(self):
        """Load point, the stack of LOAD_STACK devices taken as one long device, read at LOAD_TABLE_L_UM
        with its width scaled to the same W / L."""
        width, length, _ = LOAD
        return diode(self.tables, self.corner, LOAD_TABLE_L_UM, width * LOAD_TABLE_L_UM / (length * LOAD_STACK),
                     self.tail_a / 2, device="nmos")

    def output_drain(self):
        """Drain of the output device, the source of its cascode on VCAS."""
        width, length, _ = CASCODE_N
        drain = 0.5
        for _ in range(ITERATIONS):
            found = point(self.tables, self.corner, "nmos", CASCODE_N, self.corner.vdd - self.vsg - drain, drain,
                          id_w=self.output_a / width)
            moved = self.vcas - found["vgs"]
            if abs(moved - drain) < SETTLED_V:
                return moved
            drain = moved
        raise ModelError(f"{CELL} {self.corner.name}: the output cascode does not settle")

    def mim_farad(self):
        mim = self.bias["mim"]
        return solver.cmim_farad(mim["w_um"], mim["l_um"], self.corner.cap, self.corner.temp)

    def small_signal(self):
        tables, corner, bias = self.tables, self.corner, self.bias
        pair, _ = self.pair()
        load = self.load()
        half = self.tail_a / 2
        gm1 = pair["gm_id"] * half
        gm_load = load["gm_id"] * half
        output = point(tables, corner, "nmos", OUTPUT, self.output_drain(), id_w=self.output_a / OUTPUT[0])
        diode_point = point(tables, corner, "pmos", (self.unit[0] * DIODE_UNITS, self.unit[1], DIODE_UNITS),
                            self.vsg, id_w=self.output_a / (self.unit[0] * DIODE_UNITS))
        gm2 = output["gm_id"] * self.output_a
        gm_diode = diode_point["gm_id"] * self.output_a
        gm_pass = self.pass_point["gm_id"] * self.reference
        after = gm2 / gm_diode * gm_pass * self.ohm

        # capacitances from the MIM and the tables' Cgg of each gate on the node
        compensation = size_of(bias["compensation"])
        x1 = output["vgs"]
        c_x1 = self.mim_farad() + output["cgg_w"] * OUTPUT[0]
        if compensation[2]:
            c_x1 += point(tables, corner, "nmos", compensation, 0.1, vgs=x1)["cgg_w"] * compensation[0]
        c_gp = ((self.units + 2) * self.pass_point["cgg_w"] * self.unit[0]
                + diode_point["cgg_w"] * self.unit[0] * DIODE_UNITS
                + point(tables, corner, "pmos", COPY, 1.0, vgs=self.vsg)["cgg_w"] * COPY[0])
        c_da = 2 * LOAD_STACK * LOAD[0] * LOAD[1] * load["cgg_w"] / LOAD_TABLE_L_UM
        c_top = pair["cgg_w"] * size_of(bias["pair"])[0]

        unity = gm1 * after / c_x1
        poles = {"gp": gm_diode / c_gp, "top": 1 / (self.ohm * c_top)}
        mirror = gm_load / c_da
        margin = 90 - sum(math.degrees(math.atan(unity / pole)) for pole in poles.values())
        margin -= math.degrees(math.atan(unity / mirror) - math.atan(unity / (2 * mirror)))
        first = gm1 / (gm1 / pair["gm_gds"] + gm_load / load["gm_gds"])
        hertz = 1 / (2 * math.pi)
        return {"gain_db": 20 * math.log10(first * after), "pm_deg": margin, "unity_hz": unity * hertz,
                "gp_hz": poles["gp"] * hertz, "top_hz": poles["top"] * hertz, "mirror_hz": mirror * hertz,
                "x1_v": x1, "gm1_us": gm1 * 1e6, "after": after, "c_x1_pf": c_x1 * 1e12, "c_gp_pf": c_gp * 1e12}

    def start_level(self, length, copies):
        """String current that the start-up settles to, over its final value, with X1 and the current into X1."""
        tables, corner = self.tables, self.corner
        reference = current(tables, corner, "nmos", (START_REFERENCE_W_UM, length, 1), self.vcas, 1.0)
        pull = copies * reference
        x1 = diode(tables, corner, OUTPUT[1], REPLICA_FINGER_UM, pull / REPLICA_FINGERS, device="nmos")["vgs"]
        output = current(tables, corner, "nmos", OUTPUT, x1, 0.5)
        return output * self.units / DIODE_UNITS / self.reference, x1, pull

    def delay_sink_a(self):
        """Current of the READY sink, a long NMOS on NB's diode."""
        gate = diode(self.tables, self.corner, SENSE_DIODE[1], SENSE_DIODE[0], self.nb_a, device="nmos")["vgs"]
        return current(self.tables, self.corner, "nmos", DELAY_SINK, gate, 0.75 * self.corner.vddl)

    def delay_s(self, fingers):
        """Time for the READY sink to run the READY capacitor down from VDDL to VDDL / 2."""
        size = (DELAY_FINGER_UM, DELAY_L_UM, 1)
        level = 0.75 * self.corner.vddl
        farads = point(self.tables, self.corner, "nmos", size, 0.1, vgs=level)["cgg_w"] * DELAY_FINGER_UM * fingers
        return farads * self.corner.vddl / 2 / self.delay_sink_a()

    def supply_a(self):
        """VDD and VDDL current enabled: string, A1, the copies and the sense pull-ups."""
        return (self.reference * (1 + 1 / self.units) + self.output_a + self.tail_a + 2 * self.nb_a
                + COPIES * self.copy_a + self.clamp_a + 2 * self.pull_up_a)


def size_of(entry):
    return (entry["w_um"], entry["l_um"], entry["ng"])


def mim(side):
    """A square cap_cmim plate of the given side, with its area and its footprint with the spacing."""
    return {"w_um": side, "l_um": side, "plate_um2": side * side,
            "footprint_um2": (side + 2 * MIM_SPACING_UM) ** 2}


def mim_sides():
    """Plate sides from the smallest up to the largest whose footprint fits the loop's share."""
    largest = math.floor((math.sqrt(MIM_SHARE_UM2) - 2 * MIM_SPACING_UM) / MIM_STEP_UM + 1e-9) * MIM_STEP_UM
    count = int(round((largest - MIM_SMALLEST_UM) / MIM_STEP_UM)) + 1
    return [round(MIM_SMALLEST_UM + index * MIM_STEP_UM, 6) for index in range(max(count, 0))]


# Instances of each role in the cell, beside the load stacks, the start-up copies, the comparator copies,
# the pass-gate diode and the clamp, which gate_area_um2 counts from the sizing
ROLE_COUNTS = {"tail": 1, "pair": 2, "compensation": 1, "output": 1, "line": 1, "line_diode": 1, "sense_diode": 2,
               "start_sink": 1, "ready_sink": 1, "delay_sink": 1, "pull_up": 2, "start_reference": 1,
               "start_cascode": 1, "replica": 1, "boost_reference": 1, "boost": 2, "delay": 1, "enable": 1,
               "cascode_n": 2, "logic_p": 10, "logic_n": 11}


def unit_entry(sizing):
    return {"w_um": sizing["feed"]["pmos"]["w_um"], "l_um": sizing["feed"]["pmos"]["l_um"]}


def gate_area_um2(bias, unit):
    """Sum of W L over every MOS device of the cell, each repeated or stacked device counted."""
    area = lambda entry: entry["w_um"] * entry["l_um"]
    total = sum(count * area(bias[role]) for role, count in ROLE_COUNTS.items())
    total += 2 * bias["load"]["stack"] * area(bias["load"])
    total += (1 + bias["start_mirror"]["copies"]) * area(bias["start_mirror"])
    total += bias["copies"] * area(bias["bias_copy"]) + (1 + bias["copies"]) * area(bias["cascode_p"])
    total += bias["diode_units"] * area(unit)
    for *_, text in bias["clamp_devices"]:
        values = dict(word.split("=") for word in text.split())
        total += float(values["w"].rstrip("u")) * float(values["l"].rstrip("u"))
    return total


def offset_sigma_mv(tables, fit, loop, pair_size):
    """A1's input offset sigma at tt, from the pair and the loads' share scaled by their gm."""
    pair, _ = loop.pair(pair_size)
    load = loop.load()
    pair_area = pair_size[0] * pair_size[1]
    load_area = LOAD[0] * LOAD[1] * LOAD_STACK
    pmos, nmos = fit["pmos"], fit["nmos"]
    pair_vt = pmos["a_vt_mv_um"] / math.sqrt(pair_area)
    pair_beta = pmos["a_beta_pct_um"] * 1e-2 / math.sqrt(pair_area) / pair["gm_id"] * 1e3
    ratio = load["gm_id"] / pair["gm_id"]
    load_vt = nmos["a_vt_mv_um"] / math.sqrt(load_area) * ratio
    load_beta = nmos["a_beta_pct_um"] * 1e-2 / math.sqrt(load_area) / pair["gm_id"] * 1e3
    return math.sqrt(pair_vt ** 2 + pair_beta ** 2 + load_vt ** 2 + load_beta ** 2)


def clamp_devices():
    """The VCAS clamp: name, drain, gate, source, device and size of each device from VDD down."""
    rows = []
    width, length, _ = CLAMP_P
    size = f"w={width:g}u l={length:g}u ng=1"
    for stack, (top, bottom) in enumerate((("VDD", "K1"), ("K1", "VCAS")), start=1):
        nodes = [top] + [f"K{stack}{chr(65 + index)}" for index in range(CLAMP_STACK - 1)] + [bottom]
        for index in range(CLAMP_STACK):
            rows.append((f"XK{stack}{chr(65 + index)}", nodes[index + 1], bottom, nodes[index], "pmos", size))
    width, length, _ = CLAMP_N
    size = f"w={width:g}u l={length:g}u ng=1"
    for stack, (top, bottom) in enumerate((("VCAS", "VM"), ("VM", "VSS")), start=1):
        nodes = [top] + [f"V{stack}{chr(65 + index)}" for index in range(CLAMP_STACK - 1)] + [bottom]
        for index in range(CLAMP_STACK):
            rows.append((f"XV{stack}{chr(65 + index)}", nodes[index], top, nodes[index + 1], "nmos", size))
    return rows


def size(sizing, tables, fit, corners, target, string_ohm):
    """Size the bias loop for the offset, phase-margin, threshold and current targets."""
    where = str(target.path)
    unit = (sizing["feed"]["pmos"]["w_um"], sizing["feed"]["pmos"]["l_um"], 1)
    bias = {
        "diode_units": DIODE_UNITS,
        "tail": {**device(TAIL), "for": "A1's tail, a quarter pass unit, low gm1 for a small compensation"},
        "load": {**device(LOAD), "stack": LOAD_STACK, "for": "low share of A1's offset"},
        "output": {**device(OUTPUT), "for": "strong inversion, low gain after A1's first stage"},
        "line": {**device(COPY), "for": "NB, a quarter unit"},
        "line_diode": {**device(PB2_DIODE), "for": "PB2, short so the copies on it stay short"},
        "sense_diode": {**device(SENSE_DIODE), "for": "NB, the mirror of the start-up and READY sinks"},
        "delay_sink": {**device(DELAY_SINK), "for": "READY run-down current, about a sixteenth of NB"},
        "start_cascode": {**device(START_CASCODE), "for": "start-up current into X1, under VCAS"},
        "replica": {**device((REPLICA_FINGER_UM, OUTPUT[1], 1), REPLICA_FINGERS),
                    "for": "replica of the output device that caps the string current during the start-up"},
        "boost_reference": {**device(BOOST_REFERENCE), "for": "A1's tail boost until the READY sense trips"},
        "boost": {**device(BOOST), "for": "A1's tail boost, a 1 to 1 mirror"},
        "pull_up": {**device(PULL_UP), "for": "threshold current of the start-up and READY senses"},
        "clamp_p": {**device(CLAMP_P), "stack": CLAMP_STACK, "for": "VCAS clamp current"},
        "clamp_n": {**device(CLAMP_N), "stack": CLAMP_STACK, "for": "VCAS about 1.2 V"},
        "clamp_devices": [list(row) for row in clamp_devices()],
        "logic_p": {**device(LOGIC_P), "for": "VDDL inverters and switches"},
        "logic_n": {**device(LOGIC_N), "for": "VDDL inverters and switches"},
        "enable": {**device(ENABLE), "for": "EN switch under A1's output device"},
        "cascode_n": {**device(CASCODE_N), "for": "NMOS cascodes on VCAS"},
        "cascode_p": {**device(CASCODE_P), "for": "PMOS cascodes on VCAS"},
        "copies": COPIES,
    }
    try:
        # comparator bias copies from PB2, nearest the comparator's bias current at tt
        trial = {**bias, "bias_copy": device((BIAS_COPY_W_UM, BIAS_COPY_LENGTHS_UM[0], 1)),
                 "pair": device((PAIR_FINGER_UM, PAIR_L_UM, 1), 1), "mim": mim(MIM_SMALLEST_UM),
                 "compensation": {**device((COMPENSATION_FINGER_UM, COMPENSATION_L_UM, 1)), "w_um": 0.0, "ng": 0}}
        typical = Loop(tables, sizing, trial, TYPICAL, string_ohm(TYPICAL))
        copies = {length: current(tables, TYPICAL, "pmos", (BIAS_COPY_W_UM, length, 1), typical.pb2_vsg, 1.0)
                  for length in BIAS_COPY_LENGTHS_UM}
        length = min(copies, key=lambda item: abs(copies[item] - IBIAS_A))
        bias["bias_copy"] = {**device((BIAS_COPY_W_UM, length, 1)), "a": copies[length],
                             "for": f"comparator bias current {IBIAS_A * 1e9:.0f} nA"}

        # pair: fewest 5 um fingers that hold A1's offset to its share of VREF at 3 sigma
        budget = OFFSET_MODEL_MARGIN * OFFSET_SHARE_OF_VREF * target.vref_v * 1e3 / 3
        chosen = None
        for fingers in PAIR_FINGERS:
            pair_size = (PAIR_FINGER_UM * fingers, PAIR_L_UM, fingers)
            sigma = offset_sigma_mv(tables, fit, typical, pair_size)
            if sigma <= budget:
                chosen = (fingers, sigma)
                break
        if chosen is None:
            raise BiasError(f"{where}: vref_v: no pair of at most {PAIR_FINGERS[-1]} fingers of "
                            f"{PAIR_FINGER_UM:g} by {PAIR_L_UM:g} um holds A1's offset to {budget:.3f} mV at one sigma "
                            f"({sigma:.3f} mV with the largest)")
        fingers, sigma = chosen
        bias["pair"] = {**device((PAIR_FINGER_UM, PAIR_L_UM, fingers), fingers), "sigma_mv": sigma,
                        "for": f"A1's offset within {OFFSET_SHARE_OF_VREF * 100:g} % of VREF at 3 sigma"}

        # input range: the pair's source must leave the tail in saturation at the lowest supply
        for corner in corners:
            loop = Loop(tables, sizing, {**bias, "compensation": trial["compensation"], "mim": trial["mim"]}, corner,
                        string_ohm(corner))
            _, source = loop.pair()
            headroom = corner.vdd - source - 4 * thermal(corner)
            if headroom < 0.1:
                raise BiasError(f"{where}: vref_v: A1's pair puts its source at {source:.3f} V at {corner.name}, "
                                f"which leaves the tail {headroom * 1e3:.0f} mV over 4 UT")

        # compensation: the smallest MIM plate that keeps the phase margin at every corner, then the fewest
        # NMOS fingers beside the largest plate
        sides = mim_sides()
        if not sides:
            raise BiasError(f"{where}: budget.area_mm2: no MIM plate of {MIM_SMALLEST_UM:g} um fits the loop's "
                            f"share of {MIM_SHARE_UM2:g} um2 with {MIM_SPACING_UM:g} um around it")
        bias["compensation"] = dict(trial["compensation"])
        loops = [Loop(tables, sizing, bias, corner, string_ohm(corner)) for corner in corners]
        margin_of = lambda: {loop.corner.name: loop.small_signal()["pm_deg"] for loop in loops}
        choices = [(side, 0) for side in sides] + [(sides[-1], count) for count in COMPENSATION_FINGERS if count]

        def margins_with(choice):
            side, count = choice
            bias["mim"] = mim(side)
            bias["compensation"] = (device((COMPENSATION_FINGER_UM, COMPENSATION_L_UM, count), count) if count
                                    else dict(trial["compensation"]))
            return margin_of()

        # the margin grows with the compensation, so the first choice that keeps it is found by halving
        margins = margins_with(choices[-1])
        if min(margins.values()) < PHASE_MARGIN_DEG:
            worst = min(margins, key=margins.get)
            raise BiasError(f"{where}: vref_v: A1 keeps {margins[worst]:.1f} degrees at {worst} with the largest "
                            f"compensation, less than {PHASE_MARGIN_DEG:g}")
        low, high = -1, len(choices) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if min(margins_with(choices[middle]).values()) >= PHASE_MARGIN_DEG:
                high = middle
            else:
                low = middle
        margins = margins_with(choices[high])
        bias["mim"]["pf"] = {loop.corner.name: loop.mim_farad() * 1e12 for loop in loops}
        bias["mim"]["for"] = f"phase margin of at least {PHASE_MARGIN_DEG:g} degrees, over the loop's devices"
        bias["compensation"]["for"] = f"phase margin of at least {PHASE_MARGIN_DEG:g} degrees beside the largest MIM"
        bias["compensation"]["pm_deg"] = margins

        # start-up and READY sinks: fingers of the NB mirror that trip at their share of the string current
        typical = Loop(tables, sizing, bias, TYPICAL, string_ohm(TYPICAL))
        for name, share in (("start_sink", START_RELEASE), ("ready_sink", READY_THRESHOLD)):
            count = max(1, round(typical.pull_up_a / (share * typical.nb_a)))
            bias[name] = {**device((SENSE_DIODE[0], SENSE_DIODE[1], count), count),
                          "for": f"trips at {share * 100:.0f} % of the string current"}

        # start-up: the strongest reference and mirror whose cap stays below the final current at every corner
        loops = {corner.name: Loop(tables, sizing, bias, corner, string_ohm(corner)) for corner in corners}
        chosen, weakest = None, None
        for length in START_REFERENCE_LENGTHS_UM:
            for copies in START_COPIES:
                # a pull that takes the replica past the tables is far above any cap
                try:
                    levels = {name: loop.start_level(length, copies) for name, loop in loops.items()}
                except TableError:
                    continue
                highest = max(level for level, _, _ in levels.values())
                if weakest is None or highest < weakest[0]:
                    weakest = (highest, max(levels, key=lambda name: levels[name][0]))
                if highest <= START_LEVEL and (chosen is None or highest > chosen[0]):
                    chosen = (highest, length, copies, levels)
        if chosen is None:
            raise BiasError(f"{where}: vref_v: the start-up caps the string current at {weakest[0] * 100:.0f} % "
                            f"at {weakest[1]} with its weakest reference, more than {START_LEVEL * 100:.0f} %")
        _, length, copies, levels = chosen
        bias["start_reference"] = {**device((START_REFERENCE_W_UM, length, 1)),
                                   "for": f"start-up cap of at most {START_LEVEL * 100:.0f} % of the string current"}
        bias["start_mirror"] = {**device(START_MIRROR), "copies": copies, "for": "start-up current into X1"}
        bias["start_level_pct"] = {name: level * 100 for name, (level, _, _) in levels.items()}
        thresholds = {name: {"start": loop.pull_up_a / (bias["start_sink"]["ng"] * loop.nb_a),
                             "ready": loop.pull_up_a / (bias["ready_sink"]["ng"] * loop.nb_a)}
                      for name, loop in loops.items()}
        for name, loop in loops.items():
            threshold = thresholds[name]["start"]
            if threshold >= levels[name][0]:
                raise BiasError(f"{where}: vref_v: the start-up caps the string current at {levels[name][0] * 100:.0f} % "
                                f"at {name}, below its own release threshold of {threshold * 100:.0f} %, so it never "
                                f"lets go")

        # READY: fewest capacitor fingers whose run-down covers the loop's settling at every corner
        small = {name: loop.small_signal() for name, loop in loops.items()}
        settling = {name: math.log(target.vref_v * 1e3 / READY_SETTLE_MV) / (2 * math.pi * figures["unity_hz"])
                    for name, figures in small.items()}
        for count in DELAY_FINGERS:
            if all(loop.delay_s(count) >= settling[name] - RELEASE_US * 1e-6 for name, loop in loops.items()):
                break
        else:
            worst = max(settling, key=settling.get)
            raise BiasError(f"{where}: vref_v: no READY capacitor of at most {DELAY_FINGERS[-1]} fingers covers the "
                            f"loop's settling of {settling[worst] * 1e6:.1f} us at {worst}")
        bias["delay"] = {**device((DELAY_FINGER_UM, DELAY_L_UM, 1), count),
                         "for": f"READY after the loop has settled within {READY_SETTLE_MV:g} mV, less the "
                                f"{RELEASE_US:g} us release delay"}
        bias["settling_us"] = {name: value * 1e6 for name, value in settling.items()}

        # area: MOS gate area and the MIM footprint against the loop's shares
        gate = gate_area_um2(bias, unit_entry(sizing))
        share = GATE_SHARE_OF_AREA * target.budget.area_mm2 * 1e6
        if gate > share:
            raise BiasError(f"{where}: budget.area_mm2: the bias loop's MOS devices take {gate:.1f} um2 of gate area, "
                            f"more than its share of {share:.1f} um2")
        bias["gate_um2"] = gate
        bias["gate_share_um2"] = share
        bias["mim_um2"] = bias["mim"]["footprint_um2"]
        bias["mim_share_um2"] = MIM_SHARE_UM2

        # current budget of the loop
        supplies = {name: loop.supply_a() for name, loop in loops.items()}
        worst = max(supplies, key=supplies.get)
        allowance = LOOP_SHARE_OF_BUDGET * target.budget.current_ua * 1e-6
        if supplies[worst] > allowance:
            raise BiasError(f"{where}: budget.current_ua: the bias loop draws {supplies[worst] * 1e6:.3f} uA at "
                            f"{worst}, more than its share of {allowance * 1e6:.3f} uA")
        bias["supply_ua"] = {name: value * 1e6 for name, value in supplies.items()}
        bias["thresholds_pct"] = {name: {kind: 100 * value for kind, value in shares.items()}
                                  for name, shares in thresholds.items()}
        bias["vcas_v"] = {name: {f"{vdd:g}": clamp(tables, loops[name].corner, vdd)[0] for vdd in
                                 (target.supply_v.min, target.supply_v.max)} for name in loops}
        low, high = VCAS_WINDOW_V
        for name, levels in bias["vcas_v"].items():
            for vdd, value in levels.items():
                if not low + FIGURES["vcas_v"][1] <= value <= high - FIGURES["vcas_v"][1]:
                    raise BiasError(f"{where}: supply_v: the VCAS clamp gives {value:.3f} V at {vdd} V and {name}, "
                                    f"outside {low:g} to {high:g} V less its tolerance")
        bias["vcas_window_v"] = list(VCAS_WINDOW_V)

        # predicted figures of the loop, with the string's extremes including the line-width delta
        string = sizing["string"]
        reference = solver.Reference.of(sizing)
        cold, hot = target.temperature_c.min, target.temperature_c.max
        extremes = {"typical": reference.string_ohm(),
                    "lowest_resistance": reference.string_ohm("bcs", cold, solver.LINE_WIDTH_DELTA_UM[1]),
                    "highest_resistance": reference.string_ohm("wcs", hot, solver.LINE_WIDTH_DELTA_UM[0])}
        timing = {name: ready_timing(loop, bias, small[name]) for name, loop in loops.items()}
        bias["predicted"] = {
            "reference_ua": {name: target.vref_v / ohm * 1e6 for name, ohm in extremes.items()},
            "taps_mv": [target.vref_v * tap / string["units"] * 1e3 for tap in string["taps"]],
            "offset_sigma_mv": bias["pair"]["sigma_mv"],
            "gain_db": {name: figures["gain_db"] for name, figures in small.items()},
            "pm_deg": {name: figures["pm_deg"] for name, figures in small.items()},
            "supply_ua": bias["supply_ua"],
            "vcas_v": bias["vcas_v"],
            "ready_us": {name: figures["ready_us"] for name, figures in timing.items()},
            "settle_mv": {name: figures["settle_mv"] for name, figures in timing.items()},
            "tolerance": {"reference_ua": "0.5 %", "taps_mv": f"{FIGURES['tap1_mv'][1]:g} mV",
                          "ready_us": f"{FIGURES['ready_us'][1]:g} %", "settle_mv": f"{FIGURES['settle_mv'][1]:g} mV",
                          "offset_sigma_mv": f"{SIGMA_FIGURES['top_sigma_mv'][1]:g} %",
                          "gain_db": f"{AC_FIGURES['gain_db'][1]:g} dB", "pm_deg": f"{AC_FIGURES['pm_deg'][1]:g} deg",
                          "supply_ua": f"{FIGURES['idd_on_ua'][1]:g} %", "vcas_v": f"{FIGURES['vcas_v'][1]:g} V"},
        }
    except (TableError, ModelError) as error:
        raise BiasError(f"{where}: vref_v: the bias loop: {error}") from None
    return bias


def ready_timing(loop, bias, small):
    """Time to READY after EN and the string top's error 2 us later, from the loop's own figures.

    The start-up time is X1's charge at the start-up current up to the replica's level. The error decays
    from VREF at the crossover, which leaves out the slew after the start-up lets go.
    """
    _, x1, pull = loop.start_level(bias["start_reference"]["l_um"], bias["start_mirror"]["copies"])
    start = small["c_x1_pf"] * 1e-12 * x1 / pull
    ready = start + loop.delay_s(bias["delay"]["ng"])
    error = loop.corner.vref * math.exp(-(ready + RELEASE_US * 1e-6) * 2 * math.pi * small["unity_hz"])
    return {"ready_us": ready * 1e6, "settle_mv": error * 1e3}


def predict(sizing, tables, corners, string_ohm):
    """Bias bench figures at each corner."""
    bias, string = sizing["bias"], sizing["string"]
    found = {}
    for corner in corners:
        figures = {"top_err_mv": 0.0}
        for index, tap in enumerate(string["taps"]):
            figures[f"tap{index + 1}_mv"] = corner.vref * tap / string["units"] * 1e3
        try:
            loop = Loop(tables, sizing, bias, corner, string_ohm(corner))
            figures["idd_on_ua"] = loop.supply_a() * 1e6
            figures["vcas_v"] = loop.vcas
            figures.update(ready_timing(loop, bias, loop.small_signal()))
        except (TableError, ModelError) as error:
            for name in ("idd_on_ua", "vcas_v", "ready_us", "settle_mv"):
                figures[name] = ModelError(f"{CELL} {corner.name}: {name}: {error}")
        found[corner.name] = figures
    return found


def predict_ac(sizing, tables, corners, string_ohm):
    """Loop gain and phase margin at each corner."""
    found = {}
    for corner in corners:
        try:
            small = Loop(tables, sizing, sizing["bias"], corner, string_ohm(corner)).small_signal()
            found[corner.name] = {"gain_db": small["gain_db"], "pm_deg": small["pm_deg"]}
        except (TableError, ModelError) as error:
            found[corner.name] = {name: ModelError(f"{CELL} {corner.name}: {name}: {error}") for name in AC_FIGURES}
    return found


def predict_sigma(sizing):
    return {TYPICAL.name: {"top_sigma_mv": sizing["bias"]["pair"]["sigma_mv"]}}
