"""Circuit forms of one cell, simulated by tarc's characteriser on their schematic netlists."""

from tarc import TarcError, composite
from tarc.characterise import Plan, run_stage


def simulate(project, corner, kit, forms, spec_of, jobs):
    """The leakage and mid-table runs of every form in the netlist file forms, as {name: (plan,
    devices)}; spec_of(name, path) gives a form's cell specification."""
    blocks = composite.blocks(project, sources=(forms,))
    folder = project / "build" / forms.stem
    plans = []
    for name, block in blocks.items():
        path = folder / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(block.text + "\n")
        plans.append(Plan(spec_of(name, path), corner, path, folder / corner.name / name))
    run_stage([(plan, session) for plan in plans for session in plan.first()], kit, jobs)

    found = {}
    for plan in plans:
        if plan.result.misses:
            state, output, level = plan.result.misses[0]
            raise TarcError(f"{plan.spec.name} {corner.name}: {output} at {level:.3f} V in {state}")
        devices = sum(1 for line in blocks[plan.spec.name].lines if line.split()[0].upper().startswith("X"))
        found[plan.spec.name] = (plan, devices)
    return found
