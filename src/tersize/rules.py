"""Hand sizing rules of the dac8 logic."""

import math

NFET = "nfet_01v8"
PFET = "pfet_01v8"

# shortest channel, since the logic only switches
LENGTH = 0.15

# Widest finger. Magic extracts each finger as its own transistor, and ngspice reads a netlist of
# many kit devices slowly, so only the decoder's widest gates take more than one.
FINGER = 12.0

# Pull-ups are three times as wide as the pull-downs they oppose. That balances them at tt, and no
# gate is ratioed, so the slow pfet corners cost speed, not levels. Every gate is an inverter or a
# NAND, so a rising node always has a single pfet above it, and a stack of k nfets is k times as
# wide as a single one.
P_RATIO = 3.0

# smallest logic devices, the nfet at the narrowest model bin
N_BASE = 0.42
P_BASE = P_RATIO * N_BASE

# latch write gates
LATCH_N = 1.0
LATCH_P = P_RATIO * LATCH_N

# The latch's input inverter gives db, which the reset gate waits for. On a falling d, db is the
# second of three pfet stages between d[7] and dn. At 1 and 3 um the worst settling time was
# 18.44 ns (ss_m40C_1v08), at 2 and 6 um it is 17.97 ns.
INPUT_N = 2.0
INPUT_P = P_RATIO * INPUT_N

# The clk pfet that holds sb and rb at vdd while clk is low. A change of d couples into sb through
# the d pfet, and sb into dp through the driver pfet. With a 3 um clk pfet the hold case of the
# settle testbench kicked outp by 0.44 LSB at ff_125C_1v32, with 12 um by 0.33 LSB.
HOLD_P = 12.0

# The decoder's outputs run along the latch row, about 150 fF each in the extraction. At sf, -40 C
# and 1.08 V a minimum pfet_01v8 gives about 6 uA, which took 20 ns to pull such a line up, so each
# output is driven by a gate as strong as an inverter of 4 um and 12 um.
LINE_N = 4.0
LINE_P = P_RATIO * LINE_N

# The input inverters and product gates in front of the line gates drive four times their own
# pfet width. A pfet_01v8 gives only about 7 uA per um at ss, -40 C and 1.08 V, and the input
# inverter of d[7] drives the line gates of eight outputs.
FANOUT = 4.0

# switch drivers, pfet per um of weight-16 switch gate
DRIVER_P_PER_SWITCH = 0.15

# The driver nfets pull like an eighth of the driver pfet. The falling gate then goes only once the
# rising one is near vdd, so dp and dn cross high. One switch of a pair turns on before the other
# turns off, and the segment current keeps a path to an output.
DRIVER_N_RATIO = 8.0


def logic(model: str, w: float) -> dict:
    if model not in (NFET, PFET):
        raise ValueError(f"logic uses {NFET} and {PFET} only, not {model}")
    w = round(max(w, N_BASE), 2)
    fingers = math.ceil(w / FINGER - 1e-9)
    return {"model": model, "w": w, "l": LENGTH, "nf": fingers}


def line_sizes(depth: int = 1) -> tuple[dict, dict]:
    """Sizes of a line gate with depth inputs, its nfets in series."""
    return logic(NFET, LINE_N * depth), logic(PFET, LINE_P)


def line_load(depth: int) -> float:
    """Gate width that one input of a line gate with depth inputs presents."""
    n, p = line_sizes(depth)
    return n["w"] + p["w"]


def stage_sizes(load: float, depth: int) -> tuple[dict, dict]:
    """Sizes of a gate with depth inputs in series that drives load um of gate width."""
    if not load > 0:
        raise ValueError(f"load must be positive, not {load}")
    p = max(P_BASE, load / FANOUT)
    return logic(NFET, p / P_RATIO * depth), logic(PFET, p)


def latch_sizes() -> dict[str, tuple[dict, dict]]:
    """(nfet, pfet) of the latch's input inverter and of its write gates, whose nfets stack two deep,
    and the pfet that holds the write gates' outputs."""
    return {
        "input": (logic(NFET, INPUT_N), logic(PFET, INPUT_P)),
        "write": (logic(NFET, 2 * LATCH_N), logic(PFET, LATCH_P)),
        "hold": logic(PFET, HOLD_P),
    }


def driver_sizes(switch: dict, depth: int = 1) -> tuple[dict, dict]:
    """(nfet, pfet) of the gates that drive dp and dn, from the switch of the weight-16 segment,
    with depth nfets in series."""
    gate_width = float(switch["w"])
    if not gate_width > 0:
        raise ValueError(f"switch width must be positive, not {switch['w']}")
    driver_p = DRIVER_P_PER_SWITCH * gate_width
    return logic(NFET, driver_p / DRIVER_N_RATIO * depth), logic(PFET, driver_p)
