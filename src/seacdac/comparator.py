"""Device roles and fixed sizes of the comparator.

The input pair is sized by `seacdac size` from the measured mismatch. Every other
device has a fixed size here, with the reason beside it, and `seacdac size` copies
the table into the design file so that the template and the layout read one source.
"""

# Widths are the total of one device in um, fingers the count the layout draws.
# Pairs marked matched are split into two halves each for the ABBA layout.
# Offset shares are input-referred sigmas at tt, as doc/comparator.rst estimates them.
DEVICES = {
    # W from `seacdac size`; L at the 1 um floor; 5 um fingers in each half.
    "input": {"model": "nfet_g5v0d10v5", "w": None, "l": 1.0, "nf": 8, "matched": True},
    # Narrow, so that its Cgd carries little of the pre-node swing onto vcasc.
    "cascode": {"model": "nfet_g5v0d10v5", "w": 5.0, "l": 1.0, "nf": 1, "matched": False},
    # 100 um2 for a 0.28 mV share, at an overdrive that gives a gain of 5.4 to 6.4.
    "load": {"model": "pfet_g5v0d10v5", "w": 10.0, "l": 10.0, "nf": 2, "matched": False},
    # Four times the bias device, a 10 uA tail.
    "tail": {"model": "nfet_g5v0d10v5", "w": 8.0, "l": 2.0, "nf": 2, "matched": False},
    # Diode that takes the ibias current.
    "bias": {"model": "nfet_g5v0d10v5", "w": 2.0, "l": 2.0, "nf": 1, "matched": False},
    # Half of ibias into each input drain, so that a side whose input device is cut off by a
    # top plate near a rail keeps its cascode and load on and recovers within 100 ns at ss.
    # Long, so that its current mismatch adds only 0.2 mV of offset sigma (doc/review/bleed_share.py).
    "bleed": {"model": "nfet_g5v0d10v5", "w": 4.0, "l": 8.0, "nf": 1, "matched": False},
    # Mirrors ibias one to one into the cascode diode.
    "cascode_sink": {"model": "nfet_g5v0d10v5", "w": 2.0, "l": 2.0, "nf": 1, "matched": False},
    # Wide for a Vgs near one threshold, and 160 um2 of gate that holds vcasc against the latch's kick.
    "cascode_diode": {"model": "pfet_g5v0d10v5", "w": 80.0, "l": 2.0, "nf": 8, "matched": False},
    # 30 um2 a side for a 0.35 mV share; larger would kick the pre nodes harder.
    "latch_input": {"model": "nfet_g5v0d10v5", "w": 30.0, "l": 1.0, "nf": 4, "matched": True},
    # Decides 1 mV in 2.2 ns at ss.
    "latch_tail": {"model": "nfet_g5v0d10v5", "w": 4.0, "l": 0.5, "nf": 1, "matched": False},
    # L of 1 um and 8 um2 a side, as it acts only once the input pair has split the latch.
    "latch_ncross": {"model": "nfet_g5v0d10v5", "w": 8.0, "l": 1.0, "nf": 2, "matched": True},
    # Sized like the NMOS pair, for the same reason.
    "latch_pcross": {"model": "pfet_g5v0d10v5", "w": 8.0, "l": 1.0, "nf": 2, "matched": False},
    # Precharges the latch in a few ns of the 313 ns that the clock stays low.
    "latch_reset": {"model": "pfet_g5v0d10v5", "w": 1.0, "l": 0.5, "nf": 1, "matched": False},
    # Small NAND gates that load the latch little.
    "gate_n": {"model": "nfet_g5v0d10v5", "w": 1.0, "l": 0.5, "nf": 1, "matched": False},
    "gate_p": {"model": "pfet_g5v0d10v5", "w": 1.0, "l": 0.5, "nf": 1, "matched": False},
}

# Current into the ibias pin, in uA. With the tail and the cascode sink the preamplifier
# draws 15 uA, its budget in Design of the block, section Budgets, and the two bleed devices
# 2.5 uA more.
IBIAS_UA = 2.5
