"""A postprocess script that stops on its input."""


def postprocess(results, conditions):
    return {"mean_ratio": [sum(results["ratio"]) / len(results["nothere"])]}
