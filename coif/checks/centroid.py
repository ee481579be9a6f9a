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


def centroid(gates, net):
    """Area-weighted centroid (exact, in nm) of the gates of one device,
    which is every gate with net on a diffusion side."""
    area2 = mx = my = 0
    for points, _, terminals in gates:
        if net in terminals:
            a, x, y = moments(points)
            area2, mx, my = area2 + a, mx + x, my + y
    if area2 == 0:
        raise LayoutError(f"no gate area has a diffusion on net {net}")
    return Fraction(mx, 3 * area2), Fraction(my, 3 * area2), Fraction(abs(area2), 2)


def check(path, first, second):
    """(passed, message) for the devices whose drains are first and second."""
    if first == second:
        raise ValueError(f"net {first} twice: name the drains of two different devices")
    nets = Nets(read_top(path))
    gates = gates_by_terminal(nets)
    a = centroid(gates, first)
    b = centroid(gates, second)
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
