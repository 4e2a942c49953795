"""CACE postprocess of the supply testbench: the largest supply current of each run."""

from tersize.measure import SUPPLY_CODES, split_runs, supply_ua


def postprocess(results, conditions):
    # CACE scales the uA limit to A before it compares, so idd goes back in A
    runs = split_runs(results, ("code", "isupply"), len(SUPPLY_CODES))
    return {"idd": [supply_ua(codes, currents) * 1e-6 for codes, currents in runs]}
