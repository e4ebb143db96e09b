"""tarc_sleep_ft_x4: NMOS footer between VGND and VSS, on while EN is high.

One four-finger sg13_lv_nmos of 0.74 um fingers sits in the lower row. VGND cannot cross
the VDD rail on Metal1, and the block's power grid keeps Metal2 off the rails, so the
upper row holds no device. The substrate ties are the template's VSS strips; nothing
ties to VGND.
"""

import sys

import template as t

NAME = "tarc_sleep_ft_x4"
WIDTH = 3.36

FINGER = 0.74
FINGERS = 4
GATE_PITCH = 0.51
ACTIV = (0.27, 0.48)                 # lower left corner of the device's Activ
GATES = [ACTIV[0] + 0.405 + GATE_PITCH * k for k in range(FINGERS)]
TOP = ACTIV[1] + FINGER
STRIPS = [ACTIV[0] + 0.15 + GATE_PITCH * k for k in range(FINGERS + 1)]
SOURCES = STRIPS[0::2]
DRAINS = STRIPS[1::2]
HALF_STRIP = 0.08

# EN: a poly bar over the gates' ends, taken to a contact right of the device
POLY_BAR = (TOP + 0.14, TOP + 0.28)
EN_X = 2.88
EN_CONTACT_Y = (POLY_BAR[0] + POLY_BAR[1]) / 2
EN_PIN = (EN_X - 0.105, EN_CONTACT_Y - 0.13, EN_X + 0.105, 2.70)

# VGND: the drains joined on one bar above the poly
VGND_BAR = (1.95, 2.25)


def draw():
    t.load_pcells()
    layout = t.new_layout()
    cell = t.Cell(layout, NAME, WIDTH)
    cell.draw_template()

    cell.mos("nmos", GATES[0], ACTIV[1], FINGER, fingers=FINGERS)

    # sources down to the VSS rail
    for x in SOURCES:
        cell.metal(x - HALF_STRIP, 0.0, x + HALF_STRIP, ACTIV[1])

    # gates
    cell.poly(GATES[0] - 0.065, POLY_BAR[0] - 0.04, EN_X, POLY_BAR[1])
    cell.poly_contact(EN_X, EN_CONTACT_Y, horizontal=False)
    cell.pin("EN", *EN_PIN)

    # drains
    for x in DRAINS:
        cell.metal(x - HALF_STRIP, TOP, x + HALF_STRIP, VGND_BAR[0])
    cell.pin("VGND", DRAINS[0] - HALF_STRIP, VGND_BAR[0], DRAINS[-1] + HALF_STRIP, VGND_BAR[1])
    return cell


def main(path):
    draw().write(path)


if __name__ == "__main__":
    main(sys.argv[1])
