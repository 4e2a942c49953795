"""A postprocess script that gives another result than the datasheet names."""


def postprocess(results, conditions):
    return {"other": [1.0]}
