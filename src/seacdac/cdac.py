"""Switch sizes of the CDAC.

Each bit's input gate, driver and gates grow with its weight, so that every bottom plate sees the
same RC and every bit settles alike. The smallest bit has the kit's minimum device. `seacdac size`
copies the table into the design file, which the template and the layout read.
"""

# Widths in um, all at the one gate length.
SWITCH = {
    # Width of each input-gate and driver device per unit of the bit's weight.
    "unit_w": 0.42,
    # Width of each device of a bit's NAND and NOR per logic_units units of weight, at least one.
    "logic_w": 0.42,
    "logic_units": 8,
    "l": 0.5,
    # Widest finger of a wide device.
    "finger_w": 5.0,
    # Top-plate gate to vcm: about 1 kOhm at ss, so the 9.6 pF top plate tracks in 10 ns.
    "top_n_w": 10.0,
    "top_p_w": 20.0,
    # Inverter that makes the complement of sample for the top-plate gate and its dummies.
    "sample_n_w": 2.0,
    "sample_p_w": 4.0,
    # Inverter that makes the complement of sample_d. It drives 430 um of input-gate pfets and
    # the NAND gates, so it is wide enough to turn them over within a few ns.
    "sample_d_n_w": 20.0,
    "sample_d_p_w": 40.0,
}
