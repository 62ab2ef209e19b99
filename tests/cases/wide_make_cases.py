#!/usr/bin/env python3
# ============================================================================
#  wide_make_cases.py      small GDS cases of the wide-line check
# ============================================================================
#
# wide_make_cases.py FOLDER
#
# The project never commits GDS files, so tests/wide_line.test runs this
# script into a scratch folder before its cases.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_make_cases  # noqa: E402

# narrow neighbour of each layer, at its minimum width or above it
NARROW = {
    "Metal1":    0.20,
    "Metal2":    0.20,
    "Metal3":    0.20,
    "Metal4":    0.20,
    "Metal5":    0.20,
    "TopMetal2": 2.00,
}


class Case(layout_make_cases.Case):
    def write(self, folder):
        self.layout.write(os.path.join(folder, "wide_%s.gds" % self.name))


# ----------------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------------

def pair(name, layer, width, space, run, neighbour=None, purpose="drawing"):
    """A line of the given width from x = 0, 1 um longer than the run at each
    end, and a neighbour above it at the space over exactly the run."""
    case = Case(name)
    neighbour = NARROW[layer] if neighbour is None else neighbour
    case.box("%s.%s" % (layer, purpose), 0.0, 0.0, run + 2.0, width)
    case.box("%s.drawing" % layer, 1.0, width + space, 1.0 + run, width + space + neighbour)
    return case


def notch():
    """One Metal1 shape: a 0.5 um bar with two 0.5 um arms 0.215 um apart
    over 2.5 um."""
    case = Case("notch")
    case.box("Metal1.drawing", 0.0, 0.0, 5.0, 0.5)
    case.box("Metal1.drawing", 0.0, 0.5, 0.5, 3.0)
    case.box("Metal1.drawing", 0.715, 0.5, 1.215, 3.0)
    return case


def two_layers():
    """Short spaces on Metal4 and Metal1, drawn in that order."""
    case = Case("two_layers")
    case.box("Metal4.drawing", 0.0, 10.0, 4.0, 10.5)
    case.box("Metal4.drawing", 1.0, 10.735, 3.0, 10.935)
    case.box("Metal1.drawing", 0.0, 0.0, 4.0, 0.5)
    case.box("Metal1.drawing", 1.0, 0.715, 3.0, 0.915)
    return case


def in_ind():
    """TopMetal2 lines 4.995 um apart over 60 um inside an IND area."""
    case = pair("tm2_in_ind", "TopMetal2", 6.0, 4.995, 60.0)
    case.box("IND.drawing", -5.0, -5.0, 67.0, 20.0)
    return case


def no_metal():
    case = Case("no_metal")
    case.box("Activ.drawing", 0.0, 0.0, 2.0, 1.0)
    return case


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: wide_make_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    # space at the limit and 5 nm below it, runs and widths well past
    cases = [
        pair("m1_e_space_at", "Metal1", 0.5, 0.22, 2.0),
        pair("m1_e_space_short", "Metal1", 0.5, 0.215, 2.0),
        pair("m1_f_space_at", "Metal1", 10.5, 0.6, 20.0, neighbour=0.5),
        pair("m1_f_space_short", "Metal1", 10.5, 0.595, 20.0, neighbour=0.5),
        pair("tm2_space_at", "TopMetal2", 6.0, 5.0, 60.0),
        pair("tm2_space_short", "TopMetal2", 6.0, 4.995, 60.0),
    ]
    for number in range(2, 6):
        layer = "Metal%d" % number
        cases += [
            pair("m%d_e_space_at" % number, layer, 0.5, 0.24, 2.0),
            pair("m%d_e_space_short" % number, layer, 0.5, 0.235, 2.0),
            pair("m%d_f_space_at" % number, layer, 10.5, 0.6, 20.0, neighbour=0.5),
            pair("m%d_f_space_short" % number, layer, 10.5, 0.595, 20.0, neighbour=0.5),
        ]

    # parallel run at the rule's run and 5 nm past it, space short
    cases += [
        pair("m1_e_run_at", "Metal1", 0.5, 0.215, 1.0),
        pair("m1_e_run_past", "Metal1", 0.5, 0.215, 1.005),
        pair("m2_e_run_at", "Metal2", 0.5, 0.235, 1.0),
        pair("m2_e_run_past", "Metal2", 0.5, 0.235, 1.005),
        pair("m1_f_run_at", "Metal1", 10.5, 0.595, 10.0, neighbour=0.5),
        pair("m1_f_run_past", "Metal1", 10.5, 0.595, 10.005, neighbour=0.5),
        pair("tm2_run_at", "TopMetal2", 6.0, 4.995, 50.0),
        pair("tm2_run_past", "TopMetal2", 6.0, 4.995, 50.005),
    ]

    # line width at the rule's width and 5 nm above it, space short
    cases += [
        pair("m1_e_width_at", "Metal1", 0.3, 0.215, 2.0),
        pair("m1_e_width_above", "Metal1", 0.305, 0.215, 2.0),
        pair("m2_e_width_at", "Metal2", 0.39, 0.235, 2.0),
        pair("m2_e_width_above", "Metal2", 0.395, 0.235, 2.0),
        pair("m1_f_width_at", "Metal1", 10.0, 0.595, 20.0, neighbour=0.5),
        pair("m1_f_width_above", "Metal1", 10.005, 0.595, 20.0, neighbour=0.5),
        pair("tm2_width_at", "TopMetal2", 5.0, 4.995, 60.0),
        pair("tm2_width_above", "TopMetal2", 5.005, 4.995, 60.0),
    ]

    # shapes the check must tell apart
    cases += [
        pair("both_wide", "Metal1", 0.5, 0.215, 2.0, neighbour=0.5),
        pair("both_narrow", "Metal1", 0.2, 0.215, 2.0),
        pair("m1_filler", "Metal1", 0.5, 0.215, 2.0, purpose="filler"),
        notch(),
        two_layers(),
        in_ind(),
        no_metal(),
    ]
    for case in cases:
        case.write(folder)

    # a garbled layout: a case cut off after half its bytes
    with open(os.path.join(folder, "wide_m1_e_space_at.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "wide_garbled.gds"), "wb") as handle:
        handle.write(data[:len(data) // 2])
    print("wide_make_cases.py: %d cases in %s" % (len(cases) + 1, folder))


if __name__ == "__main__":
    main()
