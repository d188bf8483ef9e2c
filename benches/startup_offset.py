"""VREF start-up with an op-amp input offset of either sign, on whatever core netlist sign-off hands over."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicetools as st

DECK = Path(__file__).resolve().parent / "startup_offset.sp"
TOP = st.ROOT / "analog" / "kelvin_crest.spice"

# The kit's mismatch gives the 120/10 um pair 0.18 mV of differential threshold sigma and the degenerated loads
# about 0.07 mV at the input, so 2 mV is about ten sigma of the op-amp's offset.
OFFSET = 2e-3


# PAIR DEVICES
# The offset goes on every device of the core's pair half whose gate is ptat and whose drain is o1, one in the
# schematic and one a finger in an extraction, which names its devices by number and may swap drain and source.
def pair_devices(cells, core="bgr_core"):
    circuits = st.subcircuits(cells)
    if core not in circuits:
        raise st.SimulationError(f"the netlist has no subcircuit {core}")
    found = [instance for instance, nodes, model in circuits[core][1]
             if model == "sg13_hv_pmos" and len(nodes) == 4 and nodes[1] == "ptat" and "o1" in (nodes[0], nodes[2])]
    if not found:
        raise st.SimulationError(f"{core} has no PMOS with its drain on o1 and its gate on ptat")
    return found


def offset_lines(devices, path, value, name):
    """alter lines that shift the threshold of each device below the instance path, and a read-back of the
    last one, which voids the run if the device is missing."""
    lines = [f"alter @n.{path}.{device}.nsg13_hv_pmos[delvto] = {value:.6g}" for device in devices]
    lines.append(f"let {name} = @n.{path}.{devices[-1]}.nsg13_hv_pmos[delvto] * 1000")
    lines.append(f"echo {name} = $&{name}")
    return "\n".join(lines) + "\n"


def deck(template, header, cells, devices, value):
    """The bench deck for one offset: the template with the kit's header, the netlist and the offset lines."""
    body = template.split("\n", 1)
    if len(body) != 2:
        raise st.SimulationError("the startup_offset deck has no body")
    title, rest = body
    for marker in ("* OFFSET IN THE MACRO\n", "* OFFSET IN THE REFERENCE\n", ".include ../analog/kelvin_crest.spice\n",
                   ".include pins_idle.inc\n"):
        if marker not in rest:
            raise st.SimulationError(f"the startup_offset deck has no line '{marker.strip()}'")
    rest = rest.replace(".include ../analog/kelvin_crest.spice\n", f".include {TOP}\n")
    rest = rest.replace(".include pins_idle.inc\n", f".include {DECK.parent / 'pins_idle.inc'}\n")
    rest = rest.replace("* OFFSET IN THE MACRO\n", "* OFFSET IN THE MACRO\n" + offset_lines(devices, "xdut.xcore", value, "offset_mv"))
    rest = rest.replace("* OFFSET IN THE REFERENCE\n",
                        "* OFFSET IN THE REFERENCE\n" + offset_lines(devices, "xref", value, "offset_ref_mv"))
    return f"{title}\n{header}\n{cells}\n.param vos={value:.6g}\n{rest}"


def worst(errors):
    """The larger error of the two signs, with its sign's name."""
    if set(errors) != {"positive", "negative"}:
        raise st.SimulationError(f"start-up errors for {sorted(errors)}, not for both signs")
    return max(errors.items(), key=lambda item: item[1])


def main():
    argparse.ArgumentParser(description="VREF start-up with an op-amp offset of both signs").parse_args()
    folder, header, cells = st.signoff_setting("signoff sim signoff/kelvin_crest.toml startup_offset")
    devices = pair_devices(cells)
    template = DECK.read_text()
    errors = {}
    for sign, value in (("positive", OFFSET), ("negative", -OFFSET)):
        run = folder / f"offset_{sign}.sp"
        run.write_text(deck(template, header, cells, devices, value))
        found = st.values(st.run(run, folder, minutes=30))
        for name in ("offset_error_pct", "vref_check", "vref_point", "offset_mv", "offset_ref_mv"):
            if name not in found:
                raise st.SimulationError(f"{run.name} printed no {name}")
        if abs(found["offset_mv"] - value * 1000) > 1e-6 or abs(found["offset_ref_mv"] - value * 1000) > 1e-6:
            raise st.SimulationError(f"{run.name} read back {found['offset_mv']} mV, not {value * 1000} mV")
        errors[sign] = found["offset_error_pct"]
        print(f"vref_{sign} = {found['vref_check']:.6f}")
        print(f"point_{sign} = {found['vref_point']:.6f}")
        print(f"error_{sign}_pct = {found['offset_error_pct']:.6f}")
    sign, error = worst(errors)
    print(f"pair_devices = {len(devices)}")
    print(f"offset_mv = {OFFSET * 1000:g}")
    print(f"offset_error_pct = {error:.6f}")


if __name__ == "__main__":
    try:
        main()
    except st.SimulationError as error:
        print(f"startup_offset failed: {error}", file=sys.stderr)
        sys.exit(1)
