"""Hand sizing rules of the dac8 logic: latch, switch drivers and thermometer decoder."""

import math

NFET = "nfet_01v8"
PFET = "pfet_01v8"

# The logic runs at the shortest channel of both devices, because it only switches.
LENGTH = 0.15

# Fingers of at most 4 um keep the latch row low.
FINGER = 4.0

# At ss, -40 C and 1.08 V a 1 um pfet_01v8 gives about 7 uA at full gate drive and an nfet_01v8
# about 60 uA, because the pfet threshold rises to about 0.8 V there. Pull-ups are therefore three
# times as wide as the pull-downs they oppose, which balances them at tt, and the slow corners are
# met by speed margin rather than by ratio. No gate is ratioed, so its levels hold at any ratio.
P_RATIO = 3.0

# Smallest logic nfet (the narrowest model bin), and the pfet beside it
N_BASE = 0.42
P_BASE = P_RATIO * N_BASE

# Latch
# Both storage nodes are written at once by clocked inverters, from d and from its inverse, so
# dp and dn switch together when clk rises. The writing stacks are doubled to pull like one
# inverter of LATCH_N and LATCH_P, and the keepers are base size because they only hold a level
# against leakage.
LATCH_N = 1.0
LATCH_P = P_RATIO * LATCH_N

# Switch drivers
# The driver pfet is 0.15 of the switch gate width of the weight-16 segment. Into that gate dp
# rises from 10 to 90 % in 0.94 ns at ss, -40 C, 1.08 V and in 1.27 ns at sf, -40 C, 1.08 V.
DRIVER_P_PER_SWITCH = 0.15
# The driver nfet is an eighth of its pfet. Because the storage nodes fall through nfets before
# they rise through pfets, dp and dn then cross above 94 % of vdd at tt, at ss, sf and fs at
# -40 C and 1.08 V, and at ff and ss at 125 C. One switch of a pair is on before the other turns
# off, so the segment current always has a path to an output.
DRIVER_N_RATIO = 8.0


def logic(model: str, w: float) -> dict:
    if model not in (NFET, PFET):
        raise ValueError(f"logic uses {NFET} and {PFET} only, not {model}")
    w = round(max(w, N_BASE), 2)
    fingers = math.ceil(w / FINGER - 1e-9)
    return {"model": model, "w": w, "l": LENGTH, "nf": fingers}


def gate_sizes(n_depth: int, p_depth: int) -> tuple[dict, dict]:
    """Sizes of a compound gate whose longest series chains are n_depth nfets and p_depth pfets."""
    if n_depth < 1 or p_depth < 1:
        raise ValueError(f"series depths must be at least 1, not {n_depth} and {p_depth}")

    # A stack of k devices gets k times the width, so every gate pulls like one base inverter.
    return logic(NFET, N_BASE * n_depth), logic(PFET, P_BASE * p_depth)


def inverter_sizes() -> tuple[dict, dict]:
    return gate_sizes(1, 1)


def latch_sizes() -> dict[str, tuple[dict, dict]]:
    """(nfet, pfet) of each group of the latch; a clocked inverter uses its pair for all four devices."""
    return {
        "clock": (logic(NFET, LATCH_N), logic(PFET, LATCH_P)),
        "input": inverter_sizes(),
        "write": (logic(NFET, 2 * LATCH_N), logic(PFET, 2 * LATCH_P)),
        "keep": inverter_sizes(),
    }


def driver_sizes(switch: dict) -> tuple[dict, dict]:
    """(nfet, pfet) of the inverters that drive dp and dn, from the switch of the weight-16 segment."""
    gate_width = float(switch["w"])
    if not gate_width > 0:
        raise ValueError(f"switch width must be positive, not {switch['w']}")
    driver_p = DRIVER_P_PER_SWITCH * gate_width
    return logic(NFET, driver_p / DRIVER_N_RATIO), logic(PFET, driver_p)
