"""Centroid check"""

from dataclasses import dataclass

from fogmatch.check.common import CentroidReport, InputError, NetResult, judge_spread, mim_array, progress
from fogmatch.check.gates import gate_centroid

# Transistor group kinds, by the terminal that puts a finger in the group
GROUP_KINDS = ("gate", "drain")


@dataclass
class NetSpec:
    name: str
    count: int = None
    kind: str = None

    @property
    def title(self):
        return self.name if self.kind is None else f"{self.kind}={self.name}"


def parse_net(text):
    kind, equals, net = text.partition("=")
    if equals:
        if kind not in GROUP_KINDS or not net or net.startswith(":"):
            raise ValueError(f"{text} is not gate=NET[:COUNT] or drain=NET[:COUNT]")
        spec = parse_net(net)
        spec.kind = kind
        return spec

    name, colon, count = text.rpartition(":")
    if not colon:
        return NetSpec(text)
    if not name or not count.isdigit() or int(count) < 1:
        raise ValueError(f"{text} is not NET or NET:COUNT with a positive COUNT")
    return NetSpec(name, int(count))


def centroid(path, top_name, group, report=progress, gate=None):
    """Judge one matched group of MIM nets or transistor groups for equal sizes and a common centroid.

    With gate, drain= groups take only the fingers whose gate is on that net,
    so that the cascodes above a mirror, whose sources share the mirror
    drains, stay out of the groups.
    """
    group = [parse_net(spec) if isinstance(spec, str) else spec for spec in group]
    titles = [spec.title for spec in group]
    if len(group) < 2:
        raise InputError("a matched group needs at least two nets")
    if len(set(titles)) < len(titles):
        raise InputError(f"a net is named twice in {' '.join(titles)}")
    if len({spec.kind is None for spec in group}) > 1:
        raise InputError(f"MIM nets and gate= or drain= groups cannot be mixed ({' '.join(titles)})")
    if gate is not None and any(spec.kind != "drain" for spec in group):
        raise InputError(f"a gate net ({gate}) narrows drain= groups only, not {' '.join(titles)}")
    if group[0].kind is not None:
        return gate_centroid(path, top_name, group, report, gate)
    names = [spec.name for spec in group]

    array = mim_array(path, top_name, "centroid", report)
    dbu = array.dbu
    results = CentroidReport()

    # Sort signal units into the group's nets
    members = {name: [] for name in names}
    for unit in array.units:
        if not unit.signal:
            continue
        joined = [name for name in names if name in unit.names]
        for name in joined:
            members[name].append(unit)
        if len(joined) > 1:
            results.problems.append(f"{array.where(unit)} belongs to both {' and '.join(joined)}")
        if joined and unit.bottom is None:
            results.problems.append(f"{array.where(unit)} has no met3 under its capm")

    # Count each net's units and place its centroid
    centroids = {}
    for spec in group:
        units = members[spec.name]
        net = NetResult(spec.name, len(units))
        results.nets.append(net)
        if spec.name not in array.names:
            net.problem = f"not found in {top_name}"
            continue
        if not units:
            net.problem = "no signal unit has a plate on it"
            continue

        x = sum(unit.center[0] for unit in units) / len(units)
        y = sum(unit.center[1] for unit in units) / len(units)
        centroids[spec.name] = x, y
        net.x, net.y = x * dbu, y * dbu
        report(f"centroid: net {spec.name} has {len(units)} units, centroid ({net.x:.4f}, {net.y:.4f})")
        if spec.count is not None and len(units) != spec.count:
            net.problem = f"{len(units)} units, expected {spec.count}"

    # Compare the counts of nets given without a count
    free = [net for spec, net in zip(group, results.nets) if spec.count is None and net.count]
    if len({net.count for net in free}) > 1:
        counts = ", ".join(f"{net.name} {net.count}" for net in free)
        results.problems.append(f"unit counts differ ({counts})")

    judge_spread(results, centroids, dbu, report, "nets have units")
    return results
