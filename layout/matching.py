"""Matching facts of the drawn ota that neither netlist carries, read from the drawing's placement."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ota  # noqa: E402  draws the cell with the kit's PCells


def mirror_offset():
    """Vertical centroid of ITRP's fingers less ITRN's, over the bottom mirror's two rows."""
    sums = {"ITRP": [0.0, 0], "ITRN": [0.0, 0]}
    rows = {}
    for name, row in (("upper", ota.mirror_upper), ("lower", ota.mirror_lower)):
        rows[name] = {"ITRP": 0, "ITRN": 0}
        for device in row.devices:
            for index, gate in enumerate(device.gates):
                if isinstance(gate, ota.Tie):
                    continue
                drain = device.strips[index if device.strips[index] != "VSS" else index + 1]
                sums[drain][0] += row.y0
                sums[drain][1] += 1
                rows[name][drain] += 1
    centroids = {net: total / count for net, (total, count) in sums.items()}
    return centroids["ITRP"] - centroids["ITRN"], rows, ota.mirror_upper.y0 - ota.mirror_lower.y0


def pair_spacing(row, first, second):
    centres = {device.name: offset + device.width / 2 for device, offset in zip(row.devices, row.offsets)}
    return centres[second] - centres[first]


def main():
    offset, rows, pitch = mirror_offset()
    for name, counts in rows.items():
        print(f"bottom mirror, {name} row: ITRP {counts['ITRP']} fingers, ITRN {counts['ITRN']} fingers")
    print(f"bottom mirror: rows {pitch:.2f} um apart, vertical centroid offset {abs(offset):.2f} um")

    for row, first, second in ((ota.bottom_booster_p, "XB1", "XB2"), (ota.top_booster_n, "XP1", "XP2")):
        dummies = sum(isinstance(gate, ota.Tie) for device in row.devices for gate in device.gates)
        print(f"{first} and {second}: centres {pair_spacing(row, first, second):.2f} um apart, "
              f"{dummies} dummy fingers in the row")

    well = ota.well(ota.left, ota.tail_section[0], ota.tail_section[-1])
    print(f"PMOS pair's n-well on tail: {well.width():.2f} x {well.height():.2f} um, "
          f"area {well.width() * well.height():.0f} um2, perimeter {2 * (well.width() + well.height()):.1f} um")


if __name__ == "__main__":
    main()
