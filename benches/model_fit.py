"""Model parameters and check points from the model bench's transistor points."""

import math
import sys

KELVIN = 273.15
T_NOMINAL = 27.0
FIT_TEMPS = (-40.0, 27.0, 60.0, 125.0)
CORE_TEMPS = (-40.0, 27.0, 125.0)
OFFSET = 0.012
GAIN_PROBE = 0.003
LINE_SUPPLIES = (1.62, 1.98)


class FitError(Exception):
    pass


def read_points(path):
    points, searches = [], []
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] == "point" and len(words) == 11:
                    tag, mode = words[1], words[2]
                    temp, vdd, vos, code, vref, res, og, gh = map(float, words[3:])
                    points.append(dict(tag=tag, mode=mode, temp=temp, vdd=vdd, vos=vos, code=round(code),
                                       vref=vref, res=res, og=og, gh=gh))
                elif words[0] == "search" and len(words) == 6:
                    temp, vdd, vos, code = map(float, words[2:])
                    searches.append(dict(tag=words[1], temp=temp, vdd=vdd, vos=vos, code=round(code)))
                elif words[0] not in ("false_points",):
                    raise FitError(f"unreadable line: {line.strip()}")
            except ValueError:
                raise FitError(f"unreadable line: {line.strip()}") from None
    for point in points:
        if not all(map(math.isfinite, (point["vref"], point["res"], point["og"], point["gh"]))):
            raise FitError(f"a point is not finite: {point}")
    return points, searches


def one(points, **wanted):
    found = [p for p in points if all(abs(p[k] - v) < 1e-6 if isinstance(v, float) else p[k] == v
                                      for k, v in wanted.items())]
    if len(found) != 1:
        raise FitError(f"expected one point with {wanted}, found {len(found)}")
    return found[0]


def tln(temp, t0):
    t, t0 = temp + KELVIN, t0 + KELVIN
    return t * math.log(t / t0) - (t - t0)


def solve(rows, values):
    """Gaussian elimination with partial pivoting on a small square system."""
    size = len(rows)
    matrix = [list(map(float, row)) + [float(value)] for row, value in zip(rows, values)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise FitError("the fit temperatures give a singular system")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            for k in range(column, size + 1):
                matrix[row][k] -= factor * matrix[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (matrix[row][size] - sum(matrix[row][k] * result[k] for k in range(row + 1, size))) / matrix[row][row]
    return result


def fit(points, searches, supply):
    nominal = dict(temp=T_NOMINAL, vdd=supply, mode="run")
    high = one(points, tag="high", **nominal)
    probe = one(points, tag="gain", **nominal)

    # The applied offset moves the amplifier's input by scale times itself and VREF by
    # offset_gain times itself; residuals below are in applied volts.
    if probe["code"] != high["code"]:
        raise FitError("the gain probe is not at the high point's code")
    scale = (probe["res"] - high["res"]) / GAIN_PROBE
    if not 0.5 < scale < 1.5:
        raise FitError(f"the applied offset moves the amplifier's input by {scale:.3f} times itself")
    gain = (probe["vref"] - high["vref"]) / GAIN_PROBE

    def core(point):
        return point["vref"] - gain * point["res"] / scale

    # code_zero and the step at the nominal temperature from the parts with -12 and +12 mV
    high = one(points, tag="high", temp=T_NOMINAL, vdd=supply)
    low = one(points, tag="low", temp=T_NOMINAL, vdd=supply)
    if high["code"] == low["code"]:
        raise FitError("the high and low points share a code")
    step = ((high["res"] - low["res"]) / scale + 2 * OFFSET) / (high["code"] - low["code"])
    if step <= 0:
        raise FitError(f"the trim step is {step:g} V")
    code_zero = high["code"] - (high["res"] / scale + OFFSET) / step

    # at each fit temperature the -12 mV part gives the step over its distance from code_zero
    steps, cores = {}, {}
    for temp in FIT_TEMPS:
        high = one(points, tag="high", temp=temp, vdd=supply)
        steps[temp] = (high["res"] / scale + OFFSET) / (high["code"] - code_zero)
        cores[temp] = core(high)

    rows = [[1.0, t - T_NOMINAL, tln(t, T_NOMINAL)] for t in CORE_TEMPS]
    vref_nominal, slope, curvature = solve(rows, [cores[t] for t in CORE_TEMPS])

    step_nominal, tilt, bend, twist = solve([[(t - T_NOMINAL) ** n for n in range(4)] for t in FIT_TEMPS],
                                            [steps[t] for t in FIT_TEMPS])
    step_slope = tilt / step_nominal
    step_curvature = bend / step_nominal
    step_cubic = twist / step_nominal

    # code_zero held inside the interval that the CAL-mode search with no offset allows:
    # trials below code_zero are kept
    found = [s for s in searches if s["tag"] == "nominal"]
    if len(found) != 1:
        raise FitError("expected one search with no offset at the nominal temperature")
    searched = found[0]["code"]
    low_end, high_end = searched + 1e-3, searched + 1.0
    moved = min(max(code_zero, low_end), high_end) - code_zero
    code_zero += moved

    line_points = [one(points, tag="line", temp=T_NOMINAL, vdd=v) if abs(v - supply) > 1e-6
                   else one(points, tag="high", temp=T_NOMINAL, vdd=v) for v in LINE_SUPPLIES]
    line = (core(line_points[1]) - core(line_points[0])) / (LINE_SUPPLIES[1] - LINE_SUPPLIES[0])

    held = [p for p in points if p["mode"] == "cal" and abs(p["temp"] - T_NOMINAL) < 1e-6]
    if not held:
        raise FitError("no CAL-mode point at the nominal temperature")
    held_error = held[0]["vref"] / cores[T_NOMINAL] - 1

    parameters = dict(t_nominal=T_NOMINAL, vdd_nominal=supply, vref_nominal=vref_nominal, slope=slope,
                      curvature=curvature, line=line, offset_gain=gain, step_nominal=step_nominal,
                      step_slope=step_slope, step_curvature=step_curvature, step_cubic=step_cubic, code_zero=code_zero, held_error=held_error)
    figures = dict(input_scale=scale, code_zero_moved=moved, searched_code=searched,
                   **{f"step_uv_{t:g}".replace("-", "m"): 1e6 * s for t, s in steps.items()},
                   **{f"core_mv_{t:g}".replace("-", "m"): 1e3 * c for t, c in cores.items()})
    return parameters, figures


def checks(points, searches):
    rows = []
    for search in (s for s in searches if s["tag"] == "check"):
        run = one(points, tag="check", mode="run", temp=search["temp"], vos=search["vos"])
        if run["code"] != search["code"]:
            raise FitError("a check point's run is not at its search's code")
        if search["temp"] in FIT_TEMPS:
            raise FitError(f"a check point at {search['temp']} C, a fit temperature")
        rows.append((search["temp"], search["vdd"], search["vos"], search["code"], run["vref"]))
    if not rows:
        raise FitError("no check points")
    return rows


def main():
    log, supply, parameter_file, check_file = sys.argv[1], float(sys.argv[2]), sys.argv[3], sys.argv[4]
    try:
        points, searches = read_points(log)
        parameters, figures = fit(points, searches, supply)
        rows = checks(points, searches)
    except (FitError, OSError) as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1
    with open(parameter_file, "w") as out:
        for name, value in parameters.items():
            out.write(f"{name} {value:.9g}\n")
    with open(check_file, "w") as out:
        for row in rows:
            out.write("{:g} {:g} {:g} {:d} {:.9g}\n".format(*row))
    for name, value in {**parameters, **figures}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
