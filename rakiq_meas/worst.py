from rakiq_meas.data import MeasureError


def _check(values):
    if not values:
        raise MeasureError("nothing to pick a worst case from")


def smallest(values):
    _check(values)
    name = min(values, key=values.get)
    return name, values[name]


def largest(values):
    _check(values)
    name = max(values, key=values.get)
    return name, values[name]
