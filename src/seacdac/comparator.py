"""Device roles and fixed sizes of the comparator.

The input pair is sized by `seacdac size` from the measured mismatch. Every other
device has a fixed size here, with the reason beside it, and `seacdac size` copies
the table into the design file so that the template and the layout read one source.
"""

# Widths are the total of one device in um, fingers the count the layout draws.
# Pairs marked matched are split into two halves each for the ABBA layout.
DEVICES = {
    "input": {"model": "nfet_g5v0d10v5", "w": None, "l": 1.0, "nf": 8, "matched": True},
    "cascode": {"model": "nfet_g5v0d10v5", "w": 10.0, "l": 1.0, "nf": 2, "matched": False},
    "load": {"model": "pfet_g5v0d10v5", "w": 4.0, "l": 4.0, "nf": 1, "matched": False},
    "tail": {"model": "nfet_g5v0d10v5", "w": 8.0, "l": 2.0, "nf": 2, "matched": False},
    "bias": {"model": "nfet_g5v0d10v5", "w": 2.0, "l": 2.0, "nf": 1, "matched": False},
    "cascode_sink": {"model": "nfet_g5v0d10v5", "w": 2.0, "l": 2.0, "nf": 1, "matched": False},
    "cascode_diode": {"model": "pfet_g5v0d10v5", "w": 8.0, "l": 1.0, "nf": 2, "matched": False},
    "latch_input": {"model": "nfet_g5v0d10v5", "w": 10.0, "l": 1.0, "nf": 2, "matched": True},
    "latch_tail": {"model": "nfet_g5v0d10v5", "w": 4.0, "l": 0.5, "nf": 1, "matched": False},
    "latch_ncross": {"model": "nfet_g5v0d10v5", "w": 4.0, "l": 0.5, "nf": 1, "matched": True},
    "latch_pcross": {"model": "pfet_g5v0d10v5", "w": 4.0, "l": 0.5, "nf": 1, "matched": False},
    "latch_reset": {"model": "pfet_g5v0d10v5", "w": 1.0, "l": 0.5, "nf": 1, "matched": False},
    "gate_n": {"model": "nfet_g5v0d10v5", "w": 1.0, "l": 0.5, "nf": 1, "matched": False},
    "gate_p": {"model": "pfet_g5v0d10v5", "w": 1.0, "l": 0.5, "nf": 1, "matched": False},
}

# Current into the ibias pin, in uA; the tail mirrors it by the width ratio tail/bias.
IBIAS_UA = 2.5
