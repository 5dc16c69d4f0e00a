"""Switch sizes of the CDAC.

Each bit's input gate, drivers and gates grow with its weight, so that every bottom plate sees the
same RC and every bit settles alike, down to the kit's minimum device, which the smallest bits keep.
`seacdac size` copies the table into the design file, which the template and the layout read, and
fills in the widths per unit of weight from the switches' budgets.
"""

# Widths and lengths in um. Every device but the delay's has the one gate length l.
SWITCH = {
    # Width of each input gate, up driver and down driver per unit of the bit's weight, which
    # seacdac size picks from the on-resistance in data/switch.json.
    "input_unit_w": None,
    "up_unit_w": None,
    "down_unit_w": None,
    # Width of each device of a bit's NAND and NOR per logic_units units of weight, at least one,
    # which makes the 512's gates about half as wide as the up driver they drive.
    "logic_w": 0.42,
    "logic_units": 64,
    "l": 0.5,
    # Widest finger of a wide device.
    "finger_w": 5.0,
    # Top-plate gate to vcm: about 1 kOhm at ss, so the 9.6 pF top plate tracks in 10 ns.
    "top_n_w": 10.0,
    "top_p_w": 20.0,
    # Inverter that makes the complement of sample for the top-plate gate and its dummies.
    "sample_n_w": 2.0,
    "sample_p_w": 4.0,
    # Inverters of the driver enables.
    "enable_n_w": 4.0,
    "enable_p_w": 8.0,
    # Buffers of the input gates, wide enough to turn the 369 um of each polarity over within a
    # nanosecond.
    "hold_n_w": 20.0,
    "hold_p_w": 40.0,
    # Delay of a rising bit: a long nfet discharges a MOS capacitor, about 5 ns at tt and 3 ns at
    # ff, more than a register's 1 ns of skew between its outputs. A wide pfet charges it again,
    # so that a falling bit passes within a fraction of a nanosecond.
    "delay_n_w": 0.42,
    "delay_p_w": 2.0,
    "delay_l": 4.0,
    "delay_cap_w": 4.0,
    "delay_cap_l": 4.0,
    # Inverter after the delay, the same in every bit, so that every bit's delay is the same.
    "late_n_w": 2.0,
    "late_p_w": 4.0,
}
