import math
import sys

import model
import spicetools as st

# The model's change of VREF from LOW to HIGH at every code against the transistors'. HIGH is not a fit
# temperature, so the figure tests the model's law between its fit points.
LOW, HIGH = 27.0, 57.0
CODES = range(model.TOP_CODE + 1)


def reference_sweeps():
    """Control lines for VREF at every code at LOW and HIGH, each code's operating point from the one before."""
    lines = []
    for name, temp in (("low", LOW), ("high", HIGH)):
        lines += [f"option temp={temp:g}", f"dc vsweep 0 {model.TOP_CODE} 1", f"wrdata codes_{name}.txt v(vref) v(code)"]
    return "\n".join(lines)


def reference(path):
    """{code: VREF} of one code sweep; every code must be there once."""
    found = {}
    for row in model.read_table(path):
        code = int(round(row["v(code)"]))
        if code in found:
            raise st.SimulationError(f"{path}: code {code} twice")
        found[code] = row["v(vref)"]
    if sorted(found) != list(CODES):
        raise st.SimulationError(f"{path}: codes {sorted(found)}")
    return found


def model_table(found):
    """{code: (VREF at LOW, VREF at HIGH)} from the model harness's table."""
    table = {}
    for code in CODES:
        low, high = found.get(f"vref_low_{code}"), found.get(f"vref_high_{code}")
        if low is None or high is None:
            raise st.SimulationError(f"the model printed no VREF for code {code}")
        table[code] = (low, high)
    return table


def errors(modelled, measured_low, measured_high):
    """{code: model minus transistors} of the change of VREF from LOW to HIGH."""
    return {code: (modelled[code][1] - modelled[code][0]) - (measured_high[code] - measured_low[code])
            for code in CODES}


def worst_code(found):
    """The code with the largest error magnitude."""
    if not found or not all(math.isfinite(value) for value in found.values()):
        raise st.SimulationError("no finite errors to judge")
    return max(found, key=lambda code: abs(found[code]))


def main():
    folder, header, cells, vdd, _, _, _ = model.setting("agreement")
    binary = model.harness()
    points = model.core_run(folder, header, cells, vdd, extra=reference_sweeps())
    table, tap_ratio = model.core_parameters(points, 0.0, vdd)
    tc1, tc2, tnom = st.cmim_tc()
    # The table needs no detector, so its figures are zero.
    scalars = {"tap_ratio": tap_ratio, "cap_tc1": tc1, "cap_tc2": tc2, "cap_tnom_c": tnom, "offset_v": 0.0,
               "droop_v_per_s": 0.0, "noise_v": 0.0}
    parameters = folder / "model_parameters.txt"
    parameters.write_text(model.parameter_text(table, scalars))
    found = model.run_harness(binary, [f"+parameters={parameters}", f"+table_low={LOW:g}", f"+table_high={HIGH:g}"],
                              folder / "table.log")

    modelled = model_table(found)
    low, high = reference(folder / "codes_low.txt"), reference(folder / "codes_high.txt")
    found_errors = errors(modelled, low, high)
    code = worst_code(found_errors)
    for each in CODES:
        print(f"dvref_error_{each}_uv = {found_errors[each] * 1e6:.3f}")
    print(f"dvref_error_uv = {abs(found_errors[code]) * 1e6:.3f}")
    print(f"worst_code = {code}")
    print(f"dvref_code0_uv = {(high[0] - low[0]) * 1e6:.1f}")
    print(f"dvref_code31_uv = {(high[model.TOP_CODE] - low[model.TOP_CODE]) * 1e6:.1f}")
    print(f"vref27_error_uv = {max(abs(modelled[each][0] - low[each]) for each in CODES) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (st.SimulationError, OSError) as error:
        print(f"agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
