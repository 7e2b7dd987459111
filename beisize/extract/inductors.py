# Spirals in the extraction
import math

import numpy as np

from beisize import spiral as model
from beisize.checks import spirals
from beisize.extract.devices import SPIRAL, Part, base_name
from beisize.extract.errors import ExtractError
from beisize.extract.feeds import LEAST_COUPLING
from beisize.extract.netlists import spice_number
from beisize.layout import coupling

# share of each coil written outside its model, where the coupling to the other spirals is held
OUTSIDE_SHARE = 0.25

# The deck names its inductor2 device class "inductor", so the reference must too.
DECK_INDUCTOR = "inductor"
MODEL = SPIRAL


def schematic_spiral(instance):
    """Spiral geometry of a schematic inductor2 instance (metres) in um."""
    if len(instance.nodes) != 3:
        raise ExtractError(f"{instance.name}: inductor2 needs la lb sub, read {len(instance.nodes)} nodes")
    try:
        turns = spice_number(instance.params["nr_r"])
        width, spacing, diameter = (spice_number(instance.params[key]) * 1e6 for key in ("w", "s", "d"))
        margin = spice_number(instance.params.get("margin", f"{model.DEFAULT_MARGIN:g}e-6")) * 1e6
    except (KeyError, ValueError) as error:
        raise ExtractError(f"{instance.name}: inductor2 parameters w, s, d, nr_r unreadable ({error})") from None
    if turns != int(turns):
        raise ExtractError(f"{instance.name}: nr_r = {turns:g} is not a whole number")
    return model.Spiral(int(turns), round(width, 6), round(spacing, 6), round(diameter, 6), round(margin, 6))


def spiral_text(geometry):
    return model.spice_parameters(geometry)


def same_spiral(first, second):
    return first.turns == second.turns and all(
        math.isclose(a, b, abs_tol=1e-6) for a, b in
        ((first.width, second.width), (first.spacing, second.spacing),
         (first.inner_diameter, second.inner_diameter), (first.margin, second.margin)))


def check_sizes(instances, schematic_path, sizes_path):
    """Fail where a schematic spiral differs from its section of the sizes."""
    for instance in instances:
        try:
            sized = spirals.read_sizes(sizes_path, base_name(instance.name))
        except spirals.SpiralCheckError as error:
            raise ExtractError(str(error)) from None
        drawn = schematic_spiral(instance)
        if not same_spiral(drawn, sized):
            raise ExtractError(f"{instance.name} in {schematic_path} ({spiral_text(drawn)}) differs from "
                               f"{sizes_path} ({spiral_text(sized)})")


def trace(gds, sizes_path, record_path, cell, instances):
    """Trace every spiral of the layout, {name: result}, and pair them with the schematic's."""
    try:
        results = spirals.check(gds, sizes_path, record_path, cell)
    except spirals.SpiralCheckError as error:
        raise ExtractError(f"spiral trace check failed: {error}") from None
    for result in results:
        print(f"extract: {result.name} traced {spiral_text(result.trace.spiral())}, "
              f"L {result.traced_inductance * 1e9:.4g} nH against {result.sized_inductance * 1e9:.4g} nH sized")
    traced = {result.name: result for result in results}
    wanted = {base_name(instance.name) for instance in instances}
    if set(traced) != wanted:
        raise ExtractError(f"spirals in the layout {sorted(traced)} differ from the schematic {sorted(wanted)}")
    return traced


# deck reference

def deck_inductor(name, la, lb, sub, geometry):
    """Inductor line for the kit's deck with the drawn w, s, inner diameter and turns."""
    return (f"L{name} {la} {lb} {sub} {DECK_INDUCTOR} w={geometry.width:.6g}u s={geometry.spacing:.6g}u "
            f"d={geometry.inner_diameter:.6g}u nr_r={int(geometry.turns)}")


def deck_order(port_la, port_lb):
    """True where the deck's first inductor pin is LA, from the (left, bottom) corners of the ports."""
    return tuple(port_la[:2]) < tuple(port_lb[:2])


def reference_line(instance, traces):
    base = base_name(instance.name)
    geometry = schematic_spiral(instance)
    if base not in traces:
        raise ExtractError(f"{instance.name}: no traced spiral {base} in the layout")
    la, lb, sub = instance.nodes

    # The deck numbers inductor pins by their lower left corner, not by the LA and LB texts.
    first, second = (la, lb) if deck_order(traces[base].port_la, traces[base].port_lb) else (lb, la)
    return deck_inductor(base, first, second, sub, geometry)


# extracted spiral

def spiral_part(instance, nets, result):
    """Spiral instance with the traced geometry, and its plates to the substrate as wiring.

    The plates are written as capacitors, not left inside the model, because they are
    metal over the substrate that the extraction must hold like any other wire.
    """
    # put the deck's pins back in LA, LB order
    trace_result = result.trace
    first, second, sub = nets["first"], nets["second"], nets["sub"]
    la, lb = (first, second) if deck_order(trace_result.port_la, trace_result.port_lb) else (second, first)
    if (la, lb) != (result.la, result.lb):
        raise ExtractError(f"{instance.name}: extracted LA/LB nets {la}/{lb} differ from the record's "
                           f"{result.la}/{result.lb}")
    geometry = trace_result.spiral()
    part = Part(instance.name, SPIRAL, {"la": la, "lb": lb, "sub": sub},
                model.spice_parameters(geometry, plates=False))
    end = model.network(geometry).end_capacitance
    base = base_name(instance.name)
    part.plates = [(f"Cp{base}a", "la", end), (f"Cp{base}b", "lb", end)]
    return part


# mutual inductance between the spirals

def _middle(box):
    left, bottom, right, top = box
    return ((left + right) / 2, (bottom + top) / 2)


def mutuals(traced):
    """Signed mutual inductance in H of every pair of traced spirals, as (name_a, name_b, henries).

    Each pair is taken by Neumann's formula on the turns' centre lines at the
    drawn centres, for currents from LA to LB, with each winding's sense read
    from its traced ports.
    """
    placed = []
    for name in sorted(traced):
        trace = traced[name].trace
        centre = _middle(trace.marker)
        try:
            sense = coupling.winding_sense(centre, _middle(trace.port_la), _middle(trace.port_lb))
        except ValueError as error:
            raise ExtractError(f"spiral {name}: {error}") from None
        placed.append((name, trace.spiral(), centre, sense))
    pairs = []
    for index, (name_a, size_a, centre_a, sense_a) in enumerate(placed):
        for name_b, size_b, centre_b, sense_b in placed[index + 1:]:
            try:
                henries = coupling.spiral_mutual(size_a, centre_a, sense_a, size_b, centre_b, sense_b)
            except ValueError as error:
                raise ExtractError(f"spirals {name_a} and {name_b}: {error}") from None
            pairs.append((name_a, name_b, henries))
    return pairs


def with_coupling(lines, traced, pairs):
    """The netlist lines with a share of each spiral's coil in series at LA, and those shares coupled.

    The share outside is taken off the coil inside through the model's lout,
    so each spiral keeps its inductance, and the K of a pair sets the mutual
    of the whole coils. The crossing capacitance moves out across both
    shares, and the plates stay on the LA net, so the network is unchanged.
    """
    if not pairs:
        return list(lines)
    taken = {word for line in lines for word in line.split()}
    outside, kept = {}, []
    for line in lines:
        words = line.split()
        base = base_name(words[0]) if words else ""
        if not words or words[0][:1].upper() != "X" or base not in traced:
            kept.append(line)
            continue
        if len(words) < 5 or words[4] != MODEL:
            raise ExtractError(f"cannot read spiral instance: {line}")
        values = model.network(traced[base].trace.spiral())
        share = OUTSIDE_SHARE * values.coil_inductance
        node = f"{words[1]}_{base}_coil"
        if node in taken:
            raise ExtractError(f"spiral {base}: node {node} is taken")
        taken.add(node)
        kept.append(f"Lk{base} {words[1]} {node} {share:.6e}")
        kept.append(" ".join([words[0], node, *words[2:]]) + f" lout={share:.6e} crossing=0")
        if values.crossing_capacitance > 0.0:
            kept.append(f"Cx{base} {words[1]} {words[2]} {values.crossing_capacitance:.6e}")
        outside[base] = share
    missing = sorted(set(traced) - set(outside))
    if missing:
        raise ExtractError(f"spirals {', '.join(missing)} have no instance in the netlist")

    # refuse a set of mutuals that no set of coupled coils can hold
    names = sorted(outside)
    matrix = np.diag([outside[name] for name in names])
    for name_a, name_b, henries in pairs:
        i, j = names.index(name_a), names.index(name_b)
        matrix[i, j] = matrix[j, i] = henries
    if np.linalg.eigvalsh(matrix).min() <= 0.0:
        raise ExtractError("the spirals' mutual inductances exceed what their outside shares can hold")

    # couple the shares
    for name_a, name_b, henries in pairs:
        factor = henries / math.sqrt(outside[name_a] * outside[name_b])
        if abs(factor) >= LEAST_COUPLING:
            kept.append(f"Kk{name_a}_{name_b} Lk{name_a} Lk{name_b} {factor:.6g}")
    return kept
