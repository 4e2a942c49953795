"""Postprocess of the ratio testbench: the mean ratio over the collated samples."""


def postprocess(results, conditions):
    ratios = results["ratio"]
    return {"mean_ratio": [sum(ratios) / len(ratios)]}
