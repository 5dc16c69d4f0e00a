# Size sets that the layout generator must draw, each over the [device.*] sizes of design/sar10.toml.
# A case that cannot be drawn stays here with miss = "the reason" and runs as an expected failure.

# The committed sizes: input pair 80/1, loads 10/10.

[[case]]
name = "committed"

# Input pair from `seacdac size` and the matching issue.

[[case]]
name = "input_20_by_1"
device.input = { w = 20.0, l = 1.0 }

[[case]]
name = "input_20_by_2"
device.input = { w = 20.0, l = 2.0 }

[[case]]
name = "input_40_by_1"
device.input = { w = 40.0, l = 1.0 }

[[case]]
name = "input_40_by_2"
device.input = { w = 40.0, l = 2.0 }

[[case]]
name = "input_80_by_2"
device.input = { w = 80.0, l = 2.0 }

[[case]]
name = "input_160_by_1"
device.input = { w = 160.0, l = 1.0 }

[[case]]
name = "input_160_by_2"
device.input = { w = 160.0, l = 2.0 }

[[case]]
name = "input_20_by_1_two_fingers"
device.input = { w = 20.0, l = 1.0, nf = 2 }

[[case]]
name = "input_160_by_2_sixteen_fingers"
device.input = { w = 160.0, l = 2.0, nf = 16 }

# Loads.

[[case]]
name = "load_1_by_1"
device.load = { w = 1.0, l = 1.0 }

[[case]]
name = "load_4_by_4"
device.load = { w = 4.0, l = 4.0 }

[[case]]
name = "load_10_by_1"
device.load = { w = 10.0, l = 1.0 }

[[case]]
name = "load_1_by_10"
device.load = { w = 1.0, l = 10.0 }

[[case]]
name = "load_1_by_1_one_finger"
device.load = { w = 1.0, l = 1.0, nf = 1 }

[[case]]
name = "load_10_by_10_four_fingers"
device.load = { w = 10.0, l = 10.0, nf = 4 }

[[case]]
name = "load_10_by_1_one_finger"
device.load = { w = 10.0, l = 1.0, nf = 1 }

# Tail, bleed and latch devices at half and twice their widths, and other lengths.

[[case]]
name = "tail_half"
device.tail = { w = 4.0 }

[[case]]
name = "tail_twice"
device.tail = { w = 16.0 }

[[case]]
name = "bleed_half"
device.bleed = { w = 2.0 }

[[case]]
name = "bleed_twice"
device.bleed = { w = 8.0 }

[[case]]
name = "bleed_length_half"
device.bleed = { l = 4.0 }

[[case]]
name = "bleed_length_twice"
device.bleed = { l = 16.0 }

[[case]]
name = "latch_half"
device.latch_input = { w = 15.0 }
device.latch_tail = { w = 2.0 }
device.latch_ncross = { w = 4.0 }
device.latch_pcross = { w = 4.0 }
device.latch_reset = { w = 0.5 }
device.gate_n = { w = 0.5 }
device.gate_p = { w = 0.5 }

[[case]]
name = "latch_twice"
device.latch_input = { w = 60.0 }
device.latch_tail = { w = 8.0 }
device.latch_ncross = { w = 16.0 }
device.latch_pcross = { w = 16.0 }
device.latch_reset = { w = 2.0 }
device.gate_n = { w = 2.0 }
device.gate_p = { w = 2.0 }

[[case]]
name = "latch_length_twice"
device.latch_input = { l = 2.0 }
device.latch_ncross = { l = 2.0 }
device.latch_pcross = { l = 2.0 }
device.latch_tail = { l = 1.0 }

[[case]]
name = "gates_length_twice"
device.latch_reset = { l = 1.0 }
device.gate_n = { l = 1.0 }
device.gate_p = { l = 1.0 }

# Bias and cascode devices.

[[case]]
name = "bias_twice"
device.bias = { w = 4.0 }
device.cascode_sink = { w = 4.0 }

[[case]]
name = "cascode_half"
device.cascode = { w = 2.5 }
device.cascode_diode = { w = 40.0 }

[[case]]
name = "cascode_twice"
device.cascode = { w = 10.0 }
device.cascode_diode = { w = 160.0 }

# Everything at once.

[[case]]
name = "all_smallest"
device.input = { w = 20.0, l = 1.0 }
device.load = { w = 1.0, l = 1.0 }
device.tail = { w = 4.0 }
device.bleed = { w = 2.0 }
device.latch_input = { w = 15.0 }
device.latch_tail = { w = 2.0 }
device.latch_ncross = { w = 4.0 }
device.latch_pcross = { w = 4.0 }
device.latch_reset = { w = 0.5 }
device.gate_n = { w = 0.5 }
device.gate_p = { w = 0.5 }

[[case]]
name = "all_largest"
device.input = { w = 160.0, l = 2.0 }
device.load = { w = 10.0, l = 10.0 }
device.tail = { w = 16.0 }
device.bleed = { w = 8.0 }
device.latch_input = { w = 60.0 }
device.latch_tail = { w = 8.0 }
device.latch_ncross = { w = 16.0 }
device.latch_pcross = { w = 16.0 }
device.latch_reset = { w = 2.0 }
device.gate_n = { w = 2.0 }
device.gate_p = { w = 2.0 }

[[case]]
name = "all_largest_long"
device.input = { w = 160.0, l = 2.0 }
device.load = { w = 10.0, l = 10.0 }
device.tail = { w = 16.0 }
device.bleed = { w = 8.0, l = 16.0 }
device.latch_input = { w = 60.0, l = 2.0 }
device.latch_tail = { w = 8.0, l = 1.0 }
device.latch_ncross = { w = 16.0, l = 2.0 }
device.latch_pcross = { w = 16.0, l = 2.0 }
device.latch_reset = { w = 2.0, l = 1.0 }
device.gate_n = { w = 2.0, l = 1.0 }
device.gate_p = { w = 2.0, l = 1.0 }

[[case]]
name = "all_smallest_few_fingers"
device.input = { w = 20.0, l = 1.0, nf = 2 }
device.load = { w = 1.0, l = 1.0, nf = 1 }
device.tail = { w = 4.0 }
device.bleed = { w = 2.0, l = 4.0 }
device.latch_input = { w = 15.0, nf = 2 }
device.latch_tail = { w = 2.0 }
device.latch_ncross = { w = 4.0, nf = 1 }
device.latch_pcross = { w = 4.0, nf = 1 }
device.latch_reset = { w = 0.5 }
device.gate_n = { w = 0.5 }
device.gate_p = { w = 0.5 }
