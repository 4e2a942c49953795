"""CACE postprocess of the dc testbench: INL, DNL and full scale of every collated run."""

from tersize.measure import split_runs, transfer_figures


def postprocess(results, conditions):
    figures = [transfer_figures(*run) for run in split_runs(results, ("code", "ioutp", "ioutn"), 256)]

    # CACE scales the uA limits to A before it compares, so full scale goes back in A
    return {
        "inl": [run["inl_lsb"] for run in figures],
        "dnl": [run["dnl_lsb"] for run in figures],
        "full_scale": [run["full_scale_ua"] * 1e-6 for run in figures],
    }
