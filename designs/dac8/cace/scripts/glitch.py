"""CACE postprocess of the glitch testbench: the glitch area of the run."""

from tersize.measure.glitch import COLUMNS, glitch_area_pvs, level


def postprocess(results, conditions):
    levels = [level(results[name], name) for name in COLUMNS[2:]]

    # pV*s is compared as written
    return {"glitch_area": [glitch_area_pvs(results["time"], results["outp"], results["clk"], levels)]}
