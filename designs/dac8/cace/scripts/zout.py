"""CACE postprocess of the zout testbench: the impedance of one unit cell."""

from tersize.measure.zout import cell_zout_mohm


def postprocess(results, conditions):
    # CACE scales the MOhm limit to Ohm before it compares, so the figure goes back in Ohm
    return {"zout": [cell_zout_mohm(results["frequency"], results["zmag"], results["iout"]) * 1e6]}
