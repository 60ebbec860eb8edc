"""Production trim procedure: measure code 4, predict from the step table, check the prediction and one neighbour."""

START_CODE = 4
CODES = range(8)
WINDOW_PCT = 3.0


class TrimError(RuntimeError):
    pass


def predict(frequency_start, ratios, target):
    """Code whose predicted frequency (code 4's measured one times its ratio to code 4) is nearest the target."""
    if len(ratios) != len(CODES):
        raise TrimError(f"the step table has {len(ratios)} ratios, {len(CODES)} expected")
    errors = [abs(frequency_start * ratio - target) for ratio in ratios]
    return errors.index(min(errors))


def neighbour(code, frequency, target):
    """The next code toward the target, or None at the end of the range."""
    step = -1 if frequency > target else 1
    code += step
    return code if code in CODES else None


def trim(measure, ratios, target, start=START_CODE):
    """Runs the procedure with measure(code) -> frequency and returns (code, measured frequencies).

    The kept code is the measured one nearest the target; a tie goes to the lower code, as in the engine.
    """
    measured = {start: measure(start)}
    predicted = predict(measured[start], ratios, target)
    if predicted != start:
        measured[predicted] = measure(predicted)
    extra = neighbour(predicted, measured[predicted], target)
    if extra is not None and extra not in measured:
        measured[extra] = measure(extra)
    code = min(sorted(measured), key=lambda key: abs(measured[key] - target))
    return code, measured


def within(frequency, target, window_pct=WINDOW_PCT):
    return abs(frequency - target) * 100 <= window_pct * target
