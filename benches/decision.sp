comparator decision time at 1 mV overdrive, and kickback onto a 9.9 pF top plate
* Xdecide sees vcm + d/2 and vcm - d/2. The overdrive d is -1 mV, then +1 mV, then -1 mV,
* so that each measured decision flips the one before it. Then inn goes to 0.05 V for two
* cycles and returns 100 ns before a clock edge with d = -1 mV, and goes to vdd - 0.05 V and
* returns with d = +1 mV, so that each of those decisions goes against the excursion. The
* 100 ns are what the cycle leaves the comparator after the CDAC settles.
* Xkick compares vcm + d with a 9.9 pF capacitor at vcm, as the comparator sees the CDAC
* top plate. The clock stays high 20 ns and low 300 ns, close to the SAR's cycle of 333 ns.
.option noinit
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 20n 320n)
Vcm cm 0 {vdd/2}
Vhalf half 0 pwl(0 -0.5m 130n -0.5m 130.2n 0.5m 450n 0.5m 450.2n -0.5m 1450n -0.5m 1450.2n 0.5m)
Vexcursion excursion 0 pwl(0 0 680n 0 681n {0.05 - vdd/2} 1190n {0.05 - vdd/2} 1191n 0
+ 1320n 0 1321n {vdd/2 - 0.05} 1830n {vdd/2 - 0.05} 1831n 0)

* decision time, with 100 fF on each output
Ibias_decide vdd ibias_decide 2.5u
Eplus inp cm half 0 1
Bminus inn 0 v = v(cm) - v(half) + v(excursion)
Xdecide vdd vss inp inn ibias_decide clk outp outn comparator
Cload_p outp 0 100f
Cload_n outn 0 100f

* kickback, with the top plate on 1 Gohm so that the operating point finds it (10 ms)
Ibias_kick vdd ibias_kick 2.5u
Ekick inp_kick cm half 0 2
Ctop top 0 9.9p
Rtop top cm 1G
Xkick vdd vss inp_kick top ibias_kick clk outp_kick outn_kick comparator

.control
* preamplifier at d = -1 mV
op
let gain = (v(xdecide.pre_n) - v(xdecide.pre_p))/1m
let vds_pair_mv = 1000*(v(xdecide.drain_p) - v(xdecide.tail))
let vds_cascode_mv = 1000*(v(xdecide.pre_n) - v(xdecide.drain_p))
echo gain = $&gain
echo vds_pair_mv = $&vds_pair_mv
echo vds_cascode_mv = $&vds_cascode_mv

tran 0.02n 1960n 0 0.1n
let half = v(vdd)[0]/2

* clock edges of the +1 mV and the -1 mV decision, and of those after each excursion
meas tran rise_plus when v(clk)=$&half rise=2
meas tran fall_plus when v(clk)=$&half fall=2
meas tran rise_minus when v(clk)=$&half rise=3
meas tran fall_minus when v(clk)=$&half fall=3
meas tran rise_after_low when v(clk)=$&half rise=5
meas tran fall_after_low when v(clk)=$&half fall=5
meas tran rise_after_high when v(clk)=$&half rise=7
meas tran fall_after_high when v(clk)=$&half fall=7

* static current of one comparator with its ibias, half of what both draw from vdd while
* the clock is low between decisions; at the operating point the SR latch sits at mid-rail
meas tran supply avg i(vdd) from=370n to=440n
let static_ua = -1e6*supply/2
echo static_ua = $&static_ua

* decision time, until both outputs have crossed
* A measure that finds nothing leaves late at 1, and the run stops.
let late = 1
let slowest = 1
meas tran outp_plus when v(outp)=$&half rise=1 td=$&rise_plus
meas tran outn_plus when v(outn)=$&half fall=1 td=$&rise_plus
meas tran outp_minus when v(outp)=$&half fall=1 td=$&rise_minus
meas tran outn_minus when v(outn)=$&half rise=1 td=$&rise_minus
meas tran outp_after_low when v(outp)=$&half fall=1 td=$&rise_after_low
meas tran outn_after_low when v(outn)=$&half rise=1 td=$&rise_after_low
meas tran outp_after_high when v(outp)=$&half rise=1 td=$&rise_after_high
meas tran outn_after_high when v(outn)=$&half fall=1 td=$&rise_after_high
let slowest = max(max(outp_plus - rise_plus, outn_plus - rise_plus), max(outp_minus - rise_minus, outn_minus - rise_minus))
let slowest_after = max(max(outp_after_low - rise_after_low, outn_after_low - rise_after_low), max(outp_after_high - rise_after_high, outn_after_high - rise_after_high))
let late = (outp_plus gt fall_plus) | (outn_plus gt fall_plus) | (outp_minus gt fall_minus) | (outn_minus gt fall_minus)
let late = late | (outp_after_low gt fall_after_low) | (outn_after_low gt fall_after_low)
let late = late | (outp_after_high gt fall_after_high) | (outn_after_high gt fall_after_high)
if late
  echo Error: the comparator did not decide while the clock was high
  quit 1
end
let tdec_ns = 1e9*max(slowest, slowest_after)
let tdec_settled_ns = 1e9*slowest
let tdec_after_excursion_ns = 1e9*slowest_after
echo tdec_ns = $&tdec_ns
echo tdec_settled_ns = $&tdec_settled_ns
echo tdec_after_excursion_ns = $&tdec_after_excursion_ns

* kickback, the largest excursion of the top plate after each of the four clock
* edges, from its value 0.5 ns before the edge, until the next edge or input step
let edges = vector(4)
let ends = vector(4)
let edges[0] = rise_plus
let ends[0] = fall_plus
let edges[1] = fall_plus
let ends[1] = rise_plus + 120n
let edges[2] = rise_minus
let ends[2] = fall_minus
let edges[3] = fall_minus
let ends[3] = rise_minus + 120n
let kick = -1
let k = 0
let index = 0
let before = 0
let inside = 0
while k lt 4
  let index = floor(mean(time lt edges[k] - 0.5n)*length(time) + 0.5) - 1
  let before = v(top)[$&index]
  let inside = (time ge edges[k]) * (time le ends[k])
  let kick = max(kick, max(vecmax(inside*(v(top) - before)), vecmax(inside*(before - v(top)))))
  let k = k + 1
end
if kick lt 0
  echo Error: no kickback was measured
  quit 1
end
let kick_mv = 1000*kick
echo kick_mv = $&kick_mv
.endc
.end
