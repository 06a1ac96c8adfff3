from decimal import ROUND_HALF_UP, Decimal

from bbs import logic
from bbs.template import NM_PER_UM


def snap(width_nm, grid):
    """Nearest grid point, halves away from zero."""
    steps = (Decimal(width_nm) / grid).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return int(steps) * grid


def longest(chains):
    """The index of the longest chain, the first of equals."""
    return max(range(len(chains)), key=lambda index: (len(chains[index]), -index))


def tapered(top_nm, ratio, position, least, grid):
    """Width of the device position steps from the output, grown by ratio from
    top_nm, snapped to the grid and clamped to least."""
    width = Decimal(top_nm) * Decimal(str(ratio)) ** position
    return max(snap(width, grid), least)


def fold(widths, most, least, grid):
    """Finger count of a chain whose devices have widths, and each device's width
    split into equal fingers on the grid, none under least. A chain folds as a whole,
    so each finger is a copy of the chain."""
    count = max(-(-width // most) for width in widths)
    return count, [max(snap(Decimal(width) / count, grid), least) * count for width in widths]


def depths(stage, kind):
    """The devices in series on the longest path from the output to the rail through
    each chain of a stage's network."""
    chains, ends = stage.chains(kind), stage.ends(kind)
    above, below = {stage.output: 0}, {logic.RAILS[kind]: 0}
    for _ in chains:
        for gates, (top, bottom) in zip(chains, ends):
            if top in above:
                above[bottom] = max(above.get(bottom, 0), above[top] + len(gates))
            if bottom in below:
                below[top] = max(below.get(top, 0), below[bottom] + len(gates))
    return [above[top] + len(gates) + below[bottom] for gates, (top, bottom) in zip(chains, ends)]


def start(description, template):
    """The starting sizing of a cell from the widths in its description. In a branch
    cell every chain tapers from its top device by the ratio, and where the description
    gives a scale, every chain but the longest of its kind in each stage starts from
    the top width times the scale, as in the sizing loop. In a conventional cell each
    device takes the unit width of its kind times the devices in series on its longest
    path from the output to the rail, as a static gate is sized for equal drive."""
    name = description["name"]
    plan = description.get("start")
    conventional = description.get("style") == "conventional"
    if conventional:
        if not isinstance(plan, dict) or set(plan) != {"nmos", "pmos"}:
            raise ValueError(f"{name}: start gives the unit widths nmos and pmos of a conventional "
                             f"cell, not {plan!r}")
    else:
        if not isinstance(plan, dict) or not {"ratio", "nmos", "pmos"} <= set(plan) <= {"ratio", "scale", "nmos", "pmos"}:
            raise ValueError(f"{name}: start gives ratio, nmos and pmos, and may give scale, not {plan!r}")
        ratio = plan["ratio"]
        if not isinstance(ratio, (int, float)) or ratio < 1:
            raise ValueError(f"{name}: start ratio {ratio!r} is not a number of 1 or more")
        scale = plan.get("scale", 1)
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not 0 < scale <= 1:
            raise ValueError(f"{name}: start scale {scale!r} is not a number above 0 and at most 1")
    grid, least = template.grid, template.rules["Act.a"]
    most = {"nmos": template.nmos_max, "pmos": template.pmos_max}
    devices = []
    for stage in logic.stages(description):
        for kind in ("nmos", "pmos"):
            top = plan[kind]
            if isinstance(top, bool) or not isinstance(top, (int, float)) or top <= 0:
                raise ValueError(f"{name}: start {kind} width {top!r} is not a positive number")
            chains = stage.chains(kind)
            series = depths(stage, kind)
            for chain, gates in enumerate(chains):
                if conventional:
                    widths = [snap(Decimal(str(top)) * NM_PER_UM * series[chain], grid)] * len(gates)
                else:
                    top_nm = Decimal(str(top)) * NM_PER_UM * (1 if chain == longest(chains) else Decimal(str(scale)))
                    widths = [tapered(top_nm, ratio, position, least, grid)
                              for position in range(len(gates))]
                count, widths = fold(widths, most[kind], least, grid)
                for position, (gate, width) in enumerate(zip(gates, widths)):
                    device = logic.Device(stage.output, kind, chain, position, gate, "", "")
                    devices.append({"name": device.name, "stage": stage.output, "type": kind,
                                    "chain": chain, "position": position, "gate": gate,
                                    "fingers": count, "width": float(Decimal(width) / NM_PER_UM)})
    return devices
