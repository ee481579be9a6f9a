"""Common-centroid check of two devices read from the drawn gate areas."""

import argparse
import sys
from fractions import Fraction

from .layout import LayoutError, Nets, integer_points, read_top


def moments(points):
    """Twice the signed area, and six times the area times the centroid."""
    area2 = mx = my = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area2 += cross
        mx += (x0 + x1) * cross
        my += (y0 + y1) * cross
    return area2, mx, my


def gates_by_terminal(nets):
    """Each gate area with the labelled nets of its gate and diffusions."""
    gates = []
    for polygon in nets.shapes["gate"]:
        points = integer_points(polygon)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        cy = (y0 + y1) / 2
        terminals = set()
        gate = nets.net_at("poly", ((x0 + x1) / 2, cy))
        for x in (x0 - 1, x1 + 1):
            terminals |= nets.net_at("sd", (x, cy))
        gates.append((points, gate, terminals))
    return gates


def members(nets, gates, net):
    """Indices of the gates of one device, which is every gate with net on a
    diffusion side"""
    found = {index for index, (_, _, terminals) in enumerate(gates) if net in terminals}
    if found:
        return found
    for text, layer, (x, y), _ in nets.every_label:
        if text == net:
            raise LayoutError(f"label {net} on {layer} at ({x:.0f}, {y:.0f}) nm was not reached "
                              f"from the diffusion of any gate")
    raise LayoutError(f"no gate area has a diffusion on net {net}")


def centroid(gates, indices):
    """Area-weighted centroid (exact, in nm) and area of the given gates"""
    area2 = mx = my = 0
    for index in indices:
        a, x, y = moments(gates[index][0])
        area2, mx, my = area2 + a, mx + x, my + y
    return Fraction(mx, 3 * area2), Fraction(my, 3 * area2), Fraction(abs(area2), 2)


def check(path, first, second):
    """(passed, message) for the devices whose drains are first and second."""
    if first == second:
        raise ValueError(f"net {first} twice: name the drains of two different devices")
    nets = Nets(read_top(path))
    gates = gates_by_terminal(nets)
    devices = [members(nets, gates, net) for net in (first, second)]

    # refuse two devices with a gate in common (a common source, or one gate between both drains)
    shared = len(devices[0] & devices[1])
    if shared:
        raise ValueError(f"{first} and {second} share {shared} gate{'s' if shared > 1 else ''}: "
                         f"name the drains of two devices that have no gate in common")

    a, b = (centroid(gates, indices) for indices in devices)
    where = (f"{first} at ({float(a[0]):.1f}, {float(a[1]):.1f}) nm over {float(a[2]):.0f} nm2, "
             f"{second} at ({float(b[0]):.1f}, {float(b[1]):.1f}) nm over {float(b[2]):.0f} nm2")
    if a[:2] == b[:2]:
        return True, f"centroids coincide: {where}"
    return False, f"centroids differ: {where}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("first", help="drain net of the first device")
    parser.add_argument("second", help="drain net of the second device")
    args = parser.parse_args(argv)
    print(f"centroid check of {args.gds}: {args.first} against {args.second}")
    try:
        passed, message = check(args.gds, args.first, args.second)
    except (LayoutError, ValueError) as error:
        print(f"FAIL {error}")
        return 1
    print(("PASS " if passed else "FAIL ") + message)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
