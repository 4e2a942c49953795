"""CACE postprocess of the settle testbench: the settling time of each run."""

from tersize.measure import MeasureError
from tersize.measure.settle import transient_figures


def postprocess(results, conditions):
    if "time" not in results:
        raise MeasureError("no variable time in the results")
    figures = transient_figures(results["time"], results)

    # CACE scales the ns limit to s before it compares, so settling goes back in s
    return {"settling": [figures["settling_ns"] * 1e-9]}
