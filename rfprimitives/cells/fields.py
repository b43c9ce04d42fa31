"""Record fields that several kinds share: a transistor unit and an rppd unit."""
from rfprimitives.layout.technology import FINGER_WIDTH_MIN, GATE_LENGTH_MIN
from rfprimitives.records import count, even_count, length_um

# the SG13_dev nmos PCell's technology parameters (nmos_maxW, nmos_maxL, nmos_maxNG)
# nmos_maxW bounds the single finger width ws, the PCell's w over ng
FINGER_WIDTH_MAX = 10.0
GATE_LENGTH_MAX = 10.0
FINGERS_MAX = 100

# Rppd.a and Rppd.e of the SG13G2 Layout Rules
RESISTOR_MIN = 0.5
# the SG13_dev rppd PCell's technology parameters (rppd_maxW, rppd_maxL), 1 mm
RESISTOR_MAX = 1000.0

DEVICE = {
    "finger_width": length_um(FINGER_WIDTH_MIN, FINGER_WIDTH_MAX, "the narrowest finger that holds a contact row"),
    "length": length_um(GATE_LENGTH_MIN, GATE_LENGTH_MAX),
    "fingers": count(1, FINGERS_MAX),
}

# a pair's unit and the output device start and end on a source stripe
EVEN_DEVICE = dict(DEVICE, fingers=even_count(2, FINGERS_MAX))

RESISTOR = {
    "width": length_um(RESISTOR_MIN, RESISTOR_MAX),
    "length": length_um(RESISTOR_MIN, RESISTOR_MAX),
}
