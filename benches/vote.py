import math
import os
import re
import sys
from pathlib import Path

import spicetools as st

ROOT = st.ROOT

# One code moves VREF by about 210 uV over the heat step, so a code next to the flip is at least half of that away
# from zero when the flip lies in the middle of a step.
HALF_STEP = 105e-6


def vote_settings(text):
    """VOTE_MARGIN and VOTE_CAP as the controller's RTL sets them."""
    found = {}
    for name in ("VOTE_MARGIN", "VOTE_CAP"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise st.SimulationError(f"the controller sets no {name}")
        found[name] = int(match[1])
    margin, cap = found["VOTE_MARGIN"], found["VOTE_CAP"]
    if margin < 1 or cap < margin or cap % 2 == 0:
        raise st.SimulationError(f"a margin of {margin} with a cap of {cap} cannot decide every vote")
    return margin, cap


def wrong_rate(p, margin, cap):
    """Probability that a vote from a lead of 0 ends on the wrong sign, when each compare reads the wrong sign with
    probability p. The vote ends when one sign leads by margin, or at cap compares on the sign that leads."""
    leads = {0: 1.0}
    wrong = 0.0
    for count in range(1, cap + 1):
        moved = {}
        for lead, weight in leads.items():
            for step, chance in ((1, 1 - p), (-1, p)):
                moved[lead + step] = moved.get(lead + step, 0.0) + weight * chance
        leads = {}
        for lead, weight in moved.items():
            if lead <= -margin or (count == cap and lead < 0):
                wrong += weight
            elif lead < margin and count < cap:
                leads[lead] = weight
    return wrong


def normal_tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def inverse_tail(rate):
    """z with normal_tail(z) = rate, by bisection."""
    if not 0 < rate < 0.5:
        raise st.SimulationError(f"an error rate of {rate} has no equivalent sigma")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if normal_tail(middle) > rate else (low, middle)
    return (low + high) / 2


def decision_sigma(sigma_one, margin, cap, half_step=HALF_STEP):
    """The one-compare sigma that would give the vote's error rate at half a code step."""
    rate = wrong_rate(normal_tail(half_step / sigma_one), margin, cap)
    if rate < 1e-300:
        return 0.0
    return half_step / inverse_tail(rate)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = st.values((folder / "run.log").read_text())
    if "sigma_one_uv" not in found:
        raise st.SimulationError(f"{folder / 'run.log'} has no sigma_one_uv")
    sigma_one = found["sigma_one_uv"] * 1e-6
    if not sigma_one > 0:
        raise st.SimulationError(f"a one-compare sigma of {sigma_one} V is not a noise figure")
    margin, cap = vote_settings((ROOT / "rtl" / "trim_ctrl.sv").read_text())
    print(f"vote_margin = {margin}")
    print(f"vote_cap = {cap}")
    print(f"one_compare_uv = {sigma_one * 1e6:.2f}")
    print(f"decision_uv = {decision_sigma(sigma_one, margin, cap) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (st.SimulationError, OSError) as error:
        print(f"vote failed: {error}", file=sys.stderr)
        sys.exit(1)
