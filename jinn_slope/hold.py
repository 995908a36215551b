# Reset switch and hold clamp, sized from the tables
import math

from jinn_slope import solver
from jinn_slope.comparator import ModelError
from jinn_slope.tables import TableError

# The reset switch must take C2 from VREF to 20 mV while RST is held, at least 2 us after release.
# It is sized for a quarter of that, so the delay cell's spread and the extraction have room.
RESET_TO_V = 0.02
RESET_TARGET_US = 0.5
RESET_L_UM = 1.0
RESET_FINGER_UM = 1.0

# The clamp must pull an overshoot of 10 mV back within 20 us. It is sized to bring it to 1 mV in
# half that time.
OVERSHOOT_V = 0.01
SETTLED_V = 0.001
CLAMP_TARGET_US = 10.0
CLAMP_L_UM = 0.6
CLAMP_FINGER_UM = 5.0

MAX_FINGERS = 20
STEPS = 60

FIGURES = {
    "reset_us": ("us", 20.0, "pct"),
    "clamp_us": ("us", 20.0, "pct"),
}


class HoldError(Exception):
    pass


def current(tables, corner, length, finger, fingers, vgs, vds, vsb=0.0):
    point = tables.point("nmos", corner.process, corner.temp, length, vds, vsb_v=vsb, w_um=finger, vgs=vgs)
    return point["id_w"] * finger * fingers, point


def reset_us(tables, corner, fingers, farad, vref):
    """Time for the reset switch to take C2 from VREF to 20 mV, with its gate at VDDL."""
    def on(vds):
        return current(tables, corner, RESET_L_UM, RESET_FINGER_UM, fingers, corner.vddl, vds)[0]

    # from VREF down to 0.1 V on the tables, by the trapezoid rule over 1/I
    low = 0.1
    levels = [low + (vref - low) * index / STEPS for index in range(STEPS + 1)]
    inverse = [1 / on(level) for level in levels]
    upper = sum((inverse[index] + inverse[index + 1]) / 2 * (levels[index + 1] - levels[index])
                for index in range(STEPS))

    # below 0.1 V, a triode fitted through 0.1 and 0.2 V: I = a V - b V^2
    first, second = on(0.1), on(0.2)
    b = (2 * first - second) / 0.02
    a = (first + 0.01 * b) / 0.1
    lower = (math.log(low / (a - b * low)) - math.log(RESET_TO_V / (a - b * RESET_TO_V))) / a
    return farad * (upper + lower) * 1e6


def clamp_us(tables, corner, fingers, farad, vref):
    """Time for the clamp to pull an overshoot of 10 mV on C2 to 1 mV, with its gate at VDDL."""
    # At VDS = 0 the channel conducts n gm of the saturated device, which is I/UT in weak inversion.
    saturated, point = current(tables, corner, CLAMP_L_UM, CLAMP_FINGER_UM, fingers, corner.vddl - vref, 0.1,
                               vsb=vref)
    slope = tables.slope_factor("nmos", corner.process, corner.temp, CLAMP_L_UM, 0.1, vsb_v=vref,
                                w_um=CLAMP_FINGER_UM)
    conductance = slope * point["gm_id"] * saturated
    return farad / conductance * math.log(OVERSHOOT_V / SETTLED_V) * 1e6


def fingers_for(figure, target, where):
    """Fewest fingers whose time is within target at every corner."""
    for fingers in range(1, MAX_FINGERS + 1):
        times = figure(fingers)
        if max(times.values()) <= target:
            return fingers, times
    worst = max(times, key=times.get)
    raise HoldError(f"{where} of {MAX_FINGERS} fingers takes {times[worst]:.3g} us at {worst}, "
                    f"beyond {target:g} us")


def capacitance(sizing, corner):
    c2 = sizing["c2"]
    return c2["tiles"] * solver.cmim_farad(c2["w_um"], c2["l_um"], corner.cap, corner.temp)


def size(sizing, tables, corners, vref):
    """Reset switch and clamp for the C2 of the sizing, each within its time at every corner."""
    try:
        reset, reset_times = fingers_for(
            lambda count: {corner.name: reset_us(tables, corner, count, capacitance(sizing, corner), vref)
                           for corner in corners}, RESET_TARGET_US, "a reset switch")
        clamp, clamp_times = fingers_for(
            lambda count: {corner.name: clamp_us(tables, corner, count, capacitance(sizing, corner), vref)
                           for corner in corners}, CLAMP_TARGET_US, "a clamp")
    except (TableError, ModelError) as error:
        raise HoldError(str(error)) from None
    return {
        "reset": {"w_um": reset * RESET_FINGER_UM, "l_um": RESET_L_UM, "ng": reset, "us": reset_times},
        "clamp": {"w_um": clamp * CLAMP_FINGER_UM, "l_um": CLAMP_L_UM, "ng": clamp, "us": clamp_times},
    }


def predict(sizing, tables, corners):
    """Reset and clamp times at each corner, at the corner's VREF, or the error that stopped one."""
    hold = sizing["hold"]
    found = {}
    for corner in corners:
        farad = capacitance(sizing, corner)
        figures = {}
        for name, step in (("reset_us", lambda: reset_us(tables, corner, hold["reset"]["ng"], farad, corner.vref)),
                           ("clamp_us", lambda: clamp_us(tables, corner, hold["clamp"]["ng"], farad, corner.vref))):
            try:
                figures[name] = step()
            except (TableError, ModelError) as error:
                figures[name] = ModelError(f"ss_hold {corner.name}: {name}: {error}")
        found[corner.name] = figures
    return found
