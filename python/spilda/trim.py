"""The tester's f0 trim: the code chosen from the ITEST readings, and the trimmed f0 from the AC tables.

Code k shorts k units of the PTAT resistor's string, which is OPEN_UNITS long at code 0, and f0 goes as
1/R, so f0 read at one code scales to another by the ratio of their lengths.
"""

from spilda import ac
from spilda._validate import number
from spilda.prediction import predicted_f0
from spilda.waves import read_figures, read_table

TARGET_HZ = 1e3
DEFAULT_CODE = 18
OPEN_UNITS = 73
CODES = range(32)
TEST_VDD = 1.8
TEST_TEMP = 27.0
PHASES = ("first", "second", "test", "corner")   # the two readings, then AC at the test condition and the corner
PREDICTION_TOLERANCE = 1e-6                      # relative, between the deck's prediction and ours
VDD_TOLERANCE = 1e-6                             # volts
TEMP_TOLERANCE = 0.01                            # degrees
READINGS = ("itest_first", "f0_pred_first", "code_first", "itest_second", "f0_pred_second", "code",
            *(f"{quantity}_{phase}" for phase in PHASES for quantity in ("vdd", "temp", "temp_c")))
RESPONSE = "i(v.xh.vbp)"

# THE CHOICE IN NGSPICE
# nearest_code and corrected_code in ngspice's control language, for a deck that must choose within its
# own run; the first takes f0_pred_first from the current plot, the second f0_pred_second and $code_first
CHOICE = """let best = {first}
let candidate = {first} + 1
while candidate <= {last}
  if abs(f0_pred_first*{default_units}/({open_units} - candidate) - {target}) < abs(f0_pred_first*{default_units}/({open_units} - best) - {target})
    let best = candidate
  end
  let candidate = candidate + 1
end
let code_first = best"""

CORRECTION = """if f0_pred_second < {target}
  let neighbour = $code_first + 1
else
  let neighbour = $code_first - 1
end
if neighbour > {last}
  let neighbour = {last}
end
if neighbour < {first}
  let neighbour = {first}
end
let step = abs(f0_pred_second*({open_units} - $code_first)/({open_units} - neighbour) - f0_pred_second)
let code = $code_first
if abs(f0_pred_second - {target}) > step/2
  let code = neighbour
end"""


def _code(code, name="code"):
    value = number(code, name)
    if value != round(value) or round(value) not in CODES:
        raise ValueError(f"{name} must be an integer from {CODES[0]} to {CODES[-1]}, not {code!r}")
    return int(round(value))


def scaled_f0(f0, code, new_code):
    """f0 read at `code`, scaled to `new_code` by the string's length."""
    return number(f0, "f0", positive=True) * (OPEN_UNITS - _code(code)) / (OPEN_UNITS - _code(new_code, "new_code"))


def nearest_code(f0, code=DEFAULT_CODE):
    """The code whose f0, scaled from `f0` read at `code`, lies nearest TARGET_HZ; the lower code on a tie."""
    return min(CODES, key=lambda new_code: abs(scaled_f0(f0, code, new_code) - TARGET_HZ))


def corrected_code(f0, code):
    """One code toward TARGET_HZ when `f0`, read at `code`, is more than half a step from it, else `code`.

    The step is the one to that neighbour. At either end of the range no code is left to move to.
    """
    code = _code(code)
    f0 = number(f0, "f0", positive=True)
    neighbour = min(code + 1, CODES[-1]) if f0 < TARGET_HZ else max(code - 1, CODES[0])
    step = abs(scaled_f0(f0, code, neighbour) - f0)
    return neighbour if abs(f0 - TARGET_HZ) > step / 2 else code


def tester_prediction(itest):
    """f0 that the tester predicts from ITEST at the test condition."""
    return predicted_f0(itest, TEST_TEMP)


def read_readings(path):
    """Every reading that the trim deck prints, each present and a number."""
    return read_figures(path, names=READINGS)


def check_condition(readings, phase, vdd, temp):
    """Fail unless the supply, the simulator's temperature and temp_c of `phase` were those asked for."""
    asked = {"vdd": (vdd, VDD_TOLERANCE, "V"), "temp": (temp, TEMP_TOLERANCE, "C"),
             "temp_c": (temp, TEMP_TOLERANCE, "C")}
    for quantity, (value, tolerance, unit) in asked.items():
        name = f"{quantity}_{phase}"
        if name not in readings:
            raise ValueError(f"the readings lack {name}")
        if abs(readings[name] - value) > tolerance:
            raise RuntimeError(f"{name} is {readings[name]:.6g} {unit}, the deck asked for {value:g} {unit}")


def check_codes(readings, predict=tester_prediction):
    """The codes chosen again from the ITEST readings; fails where the deck chose or predicted otherwise."""
    predictions = {}
    for phase in ("first", "second"):
        predictions[phase] = predict(readings[f"itest_{phase}"])
        deck = number(readings[f"f0_pred_{phase}"], f"f0_pred_{phase}", positive=True)
        if abs(deck / predictions[phase] - 1) > PREDICTION_TOLERANCE:
            raise RuntimeError(f"the deck predicts {deck:.6g} Hz from the {phase} reading, "
                               f"against {predictions[phase]:.6g} Hz here")
    first = nearest_code(predictions["first"])
    final = corrected_code(predictions["second"], first)
    for name, code in (("code_first", first), ("code", final)):
        if _code(readings[name], name) != code:
            raise RuntimeError(f"the deck chose {name} = {readings[name]:g}, the readings give {code}")
    return {"code_first": first, "code": final,
            "f0_pred_first_hz": predictions["first"], "f0_pred_second_hz": predictions["second"]}


def bandpass_f0(path):
    """BP centre frequency from an AC table of the fixture's BP sink current."""
    table = read_table(path)
    if RESPONSE not in table:
        raise ValueError(f"{path} has no {RESPONSE}")
    return ac.bandpass(table["frequency"].real, -table[RESPONSE])["f0_hz"]


def evaluate(folder, vdd, temp, predict=tester_prediction):
    """Figures of one trim run from readings.txt, ac_test.txt and ac_corner.txt in `folder`.

    vdd and temp are the corner's own; the readings and the test AC must have run at the test condition.
    """
    readings = read_readings(folder / "readings.txt")
    for phase in PHASES:
        check_condition(readings, phase, *((vdd, temp) if phase == "corner" else (TEST_VDD, TEST_TEMP)))
    figures = check_codes(readings, predict)
    f0_test = bandpass_f0(folder / "ac_test.txt")
    f0 = bandpass_f0(folder / "ac_corner.txt")
    figures.update(
        f0_test_hz=f0_test, error_test_pct=100 * abs(f0_test / TARGET_HZ - 1),
        f0_hz=f0, error_pct=100 * abs(f0 / TARGET_HZ - 1),
        itest_first_na=readings["itest_first"] * 1e9, itest_second_na=readings["itest_second"] * 1e9)
    return figures


def control(template):
    """CHOICE or CORRECTION with this module's codes, lengths and target written in."""
    return template.format(first=CODES[0], last=CODES[-1], open_units=OPEN_UNITS,
                           default_units=OPEN_UNITS - DEFAULT_CODE, target=TARGET_HZ)
