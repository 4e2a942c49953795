"""Hand sizing rules of the dac8 logic."""

import math

NFET = "nfet_01v8"
PFET = "pfet_01v8"

# shortest channel, since the logic only switches
LENGTH = 0.15

# Widest finger. Every latch and decoder device is then a single finger, because Magic extracts
# each finger as its own transistor and ngspice reads a netlist of many kit devices slowly.
FINGER = 12.0

# Pull-ups are three times as wide as the pull-downs they oppose. That balances them at tt, and no
# gate is ratioed, so the slow pfet corners cost speed, not levels.
P_RATIO = 3.0

# smallest logic devices, the nfet at the narrowest model bin
N_BASE = 0.42
P_BASE = P_RATIO * N_BASE

# latch write stacks and clock inverter
LATCH_N = 1.0
LATCH_P = P_RATIO * LATCH_N

# The decoder's outputs run along the latch row, about 130 fF each in the extraction. At sf, -40 C
# and 1.08 V a minimum pfet_01v8 gives about 6 uA, which took 20 ns to pull such a line up, so each
# output has a line driver and its gate pulls like two base inverters.
LINE_N = 4.0
LINE_P = P_RATIO * LINE_N
DECODER_STRENGTH = 2

# switch drivers, pfet per um of weight-16 switch gate
DRIVER_P_PER_SWITCH = 0.15

# The driver nfet is an eighth of its pfet, so that dp and dn cross high. One switch of a pair then
# turns on before the other turns off, and the segment current keeps a path to an output.
DRIVER_N_RATIO = 8.0


def logic(model: str, w: float) -> dict:
    if model not in (NFET, PFET):
        raise ValueError(f"logic uses {NFET} and {PFET} only, not {model}")
    w = round(max(w, N_BASE), 2)
    fingers = math.ceil(w / FINGER - 1e-9)
    return {"model": model, "w": w, "l": LENGTH, "nf": fingers}


def gate_sizes(n_depth: int, p_depth: int, strength: int = 1) -> tuple[dict, dict]:
    """Sizes of a compound gate whose longest series chains are n_depth nfets and p_depth pfets."""
    if n_depth < 1 or p_depth < 1:
        raise ValueError(f"series depths must be at least 1, not {n_depth} and {p_depth}")
    if strength < 1:
        raise ValueError(f"strength must be at least 1, not {strength}")

    # k times the width for a stack of k, so every gate pulls like strength base inverters
    return logic(NFET, N_BASE * n_depth * strength), logic(PFET, P_BASE * p_depth * strength)


def inverter_sizes() -> tuple[dict, dict]:
    return gate_sizes(1, 1)


def line_sizes() -> tuple[dict, dict]:
    return logic(NFET, LINE_N), logic(PFET, LINE_P)


def latch_sizes() -> dict[str, tuple[dict, dict]]:
    """(nfet, pfet) of each group of the latch. A clocked inverter uses its pair for all four devices."""
    return {
        "clock": (logic(NFET, LATCH_N), logic(PFET, LATCH_P)),
        "input": inverter_sizes(),
        # doubled, so that a stack of two pulls like one inverter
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
