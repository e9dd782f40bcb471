"""The sizing's own specification: every electrical target the benches check
(docs/electrical.md sections 1 and 6 give the reasons).  tech/sizes.json
carries the nominal supply, the swing and the X1 tail current from here.
Process facts (corners, drives, finger widths) are not here: they come from
the process view (process.py)."""
import os
import re

# The swing and the X1 tail current are stated at the supply of this corner.
NOMINAL = "tt"

SWING_RATIO = 0.25      # single-ended swing = VDD/4, held by mcml_bias
ITAIL_X1 = 24e-6        # X1 tail current at the nominal corner; set by the load at the
                        # other corners (VP at VSS), so it follows the PMOS corner
ITAIL_TOL = 0.10        # nominal corner: measured tail current within +-10 % of X * 24 uA
MIRROR_TOL = 0.10       # every corner: a gate's tail within +-10 % of X * the bias cell's
                        # replica tail (the gates follow the bias)
SWING_TOL = 0.05        # measured swing within +-5 % of VDD/4 at every level, drive and
SWING_MIN = 1 - SWING_TOL   # corner; the -5 % bound is the complete-switching check
NM_FRAC = 0.40          # noise margin >= 0.4 * VDD/4
GAIN_MIN = 1.0          # small-signal gain above unity: the chain restores levels
# Load linearity.  Issue 10 asks for r(VOL)/r(VOH) <= 1.5; with one PMOS load
# at 1.2 V that caps the swing at VDD/6, where stacks of three do not switch
# completely, so that target stands in reports/unmet.md.  What the design
# states for itself (docs/electrical.md section 1): the load stays in the
# lower half of its triode region, Vsd <= Vov/2, i.e. r(VOL)/r(VOH) <= 2 at
# every corner (square law); a load biased near saturation, as in the first
# design (4.8x), or a VP lifted off VSS fails it.
LOAD_RATIO = 2.0
STEER_MIN = 0.98        # latch clock pair carries >= 98 % of the tail current
HOLD_FRAC = 0.95        # latch output back to >= 95 % of VDD/4 1.05 ns after D moves in hold,
                        # never dips below (1 - NM_FRAC) * VDD/4 when D moves

# Bias cell
PM_MIN = 45.0           # phase margin of the bias loop, degrees
BIAS_SETTLE = 0.002     # V: replica output within this of its operating point after
                        # start-up, and moving less than this after a supply step

# Converters
DCD_MAX = 0.05          # |duty(out) - duty(in)| at 500 MHz
TOGGLE_FRAC = 0.90      # m2c eye centre: 10/90 % of VDD (c2m: beyond (1 - NM_FRAC) * VDD/4,
                        # an input level the library's noise margin restores)
RAIL_FRAC = 0.05        # m2c settled output within 5 % of VDD of the rails
C2M_TOGGLE = 500e6      # toggle targets: c2m into its standard load,
M2C_TOGGLE = 1e9        # m2c into its CMOS load
# c2m fan-out: an Xn converter drives 2n MUX2 select inputs within the
# Liberty's largest transition (the last point of its slew axis), so a
# router may hang a whole select bus on one X4 converter.
FANOUT_PER_X = 2
LIBERTY = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                       "lib", "pemsyn_typ_1p20V_25C.lib")


def max_transition(path=LIBERTY):
    """default_max_transition of the library's Liberty, in s."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ValueError("%s: cannot read the Liberty (%s)" % (path, e.strerror))
    unit = re.search(r'time_unit\s*:\s*"1(ns|ps)"', text)
    tran = re.search(r"default_max_transition\s*:\s*([0-9.eE+-]+)\s*;", text)
    if not unit or not tran:
        raise ValueError("%s: no time_unit or default_max_transition" % path)
    return float(tran.group(1)) * {"ns": 1e-9, "ps": 1e-12}[unit.group(1)]
