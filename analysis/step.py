import numpy as np

from analysis import clock

CYCLES = 16


def _errors(name, values):
    return clock._series(name, values, 0)


def _step(step):
    if step is None or isinstance(step, (bool, str)):
        raise ValueError(f"step must be a number, not {step!r}")
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step must be a finite number other than zero, not {step}")
    return step


def step_cycle(errors, step):
    """Index of the cycle that holds a reference step of step (s).

    A reference that moves later by step stretches one reference period, so the
    detector error (fb minus ref) of that cycle stands below both its neighbours by
    about step.
    """
    errors = _errors("errors", errors) * np.sign(_step(step))
    if errors.size < 3:
        raise ValueError(f"errors holds {errors.size} values, at least 3 are needed")
    dips = np.minimum(errors[:-2], errors[2:]) - errors[1:-1]
    index = int(np.argmax(dips))
    if dips[index] < 0.5 * abs(step):
        raise ValueError(f"no cycle stands out by half the {step * 1e12:.3g} ps step")
    return index + 1


def settled_offset(errors, index, cycles=CYCLES):
    """Mean detector error (s) over the cycles just before the cycle at index."""
    errors = _errors("errors", errors)
    if index - cycles < 0:
        raise ValueError(f"the step at cycle {index} leaves fewer than {cycles} settled cycles before it")
    return float(errors[index - cycles:index].mean())


def response(errors, index, offset, cycles=CYCLES):
    """Detector errors (s) of the cycles after the cycle at index, less the settled offset."""
    errors = _errors("errors", errors)
    after = errors[index + 1:index + 1 + cycles]
    if after.size < cycles:
        raise ValueError(f"{after.size} cycles follow the step at cycle {index}, {cycles} are needed")
    return after - offset


def step_error_pct(transistor, model, step, transistor_index=None, model_index=None, cycles=CYCLES):
    """Largest difference of the model's step response from the transistors', over the transistors' peak (%).

    Each series is a detector error for every reference cycle, and each has the mean of
    its own cycles before the step taken away. A step index that is not given is found
    from the series.
    """
    transistor = _errors("transistor errors", transistor)
    model = _errors("model errors", model)
    step = _step(step)
    if transistor_index is None:
        transistor_index = step_cycle(transistor, step)
    if model_index is None:
        model_index = step_cycle(model, step)

    measured = response(transistor, transistor_index, settled_offset(transistor, transistor_index, cycles), cycles)
    predicted = response(model, model_index, settled_offset(model, model_index, cycles), cycles)
    peak = float(np.max(np.abs(measured)))
    if peak == 0:
        raise ValueError("the transistors show no response to the step")
    return 100 * float(np.max(np.abs(measured - predicted))) / peak
