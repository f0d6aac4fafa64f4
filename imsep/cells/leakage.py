"""Leakage power of every input state, from a settled transient."""

import itertools

from imsep import kit, pool, spice
from imsep.cells.stimulus import CharacterisationError, nodesets, state_key

# A free operating point of FAx1 converges falsely (A0 B0 CI1 R gave -1.7 nA to 0.3 nA as the solver's
# options changed), so leakage comes from a transient that starts with the logic state's nodes held by
# .ic and lets the floating ones settle. The current is read on the ground side (VSS and the inputs held
# low), which gives the power of every source, gate leakage included. The VDD branch current is off by
# about 10 pA in cells with 1e-5 ohm parasitic resistors (OAI211xp5, FAx1), while the ground side is not.
STOP_NS = 5000.0
STEP_NS = 5.0
DRIFT = 0.01


def deck(setting, state):
    vdd = setting.vdd
    sources = "\n".join(f"vin_{pin} {pin} 0 {vdd if level else 0}" for pin, level in state.items())
    checks = []
    for output in setting.cell.outputs:
        checks.append(f"meas tran level_{output} find v({output}) at={STOP_NS - STEP_NS}n\n"
                      f"echo \"RESULT {output} $&level_{output}\"")
    label = "_".join(f"{pin}{level}" for pin, level in state.items())
    ground = " + ".join(["i(vss)"] + [f"i(vin_{pin})" for pin, level in state.items() if not level])
    stop = STOP_NS
    text = spice.render(
        "leakage.sp", cell=setting.name, state=label, corner=setting.corner["name"],
        models=kit.model_card(setting.corner["process"]), temp=setting.corner["temperature"],
        options=spice.TRANSIENT, netlist=kit.cell_netlist(setting.cell.base, setting.flavour), vdd=vdd,
        sources=sources, nodes=" ".join(setting.cell.ports), subckt=setting.name,
        initial=nodesets(setting, state, ".ic"), step=f"{STEP_NS:g}n", stop=f"{stop:g}n",
        early_from=f"{0.8 * stop:g}n", early_to=f"{0.9 * stop:g}n", late_from=f"{0.9 * stop:g}n",
        ground_current=ground, output_checks="\n".join(checks))
    return text, ["leakage_current", "leakage_drift"] + list(setting.cell.outputs)


def read(setting, state, values):
    """Leakage in pW of a settled state; an unsettled, negative or wrong-level state is an error."""
    where = f"{setting.name} {setting.corner['name']} state {state}"
    for output in setting.cell.outputs:
        expected = setting.vdd if setting.cell.evaluate(output, state) else 0.0
        if abs(values[output] - expected) > 0.1 * setting.vdd:
            raise CharacterisationError(f"{where}: output {output} sits at {values[output]:.3g} V, not {expected} V")
    if values["leakage_current"] <= 0:
        raise CharacterisationError(f"{where}: ground current {values['leakage_current']:.3g} A is not positive")
    if values["leakage_drift"] > DRIFT:
        raise CharacterisationError(f"{where}: ground current still drifts by {values['leakage_drift']:.2%}")
    return values["leakage_current"] * setting.vdd / 1e-12


def measure(setting, jobs):
    """({pin: level}, pW) for every input state, in counting order."""
    inputs = setting.cell.inputs
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    outcomes = pool.run_decks([deck(setting, state) for state in states], jobs,
                              f"{setting.name} {setting.corner['name']} leakage")
    return [(state, read(setting, state, values)) for state, (values, _) in zip(states, outcomes)]


def by_state(cell, leakage):
    """Leakage in pW keyed by the input levels in the cell's pin order."""
    return {state_key(cell, state): power for state, power in leakage}
