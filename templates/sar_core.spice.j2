* sar_core: the CDAC with its top plate on the comparator's inn and vcm on its inp
.subckt sar_core vdd vss vin vrefp vcm ibias sample sample_d clk {% for c in capacitors | reverse %}b[{{ c.bit }}] {% endfor %}outp outn
Xcdac vdd vss vin vrefp vcm sample sample_d {% for c in capacitors | reverse %}b[{{ c.bit }}] {% endfor %}top cdac
Xcomparator vdd vss vcm top ibias clk outp outn comparator
.ends
